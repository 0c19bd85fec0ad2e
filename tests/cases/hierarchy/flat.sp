* kitrap_buf2_flat: the devices of kitrap_buf2_h at one level
.subckt kitrap_buf2_flat A VGND VNB VPB VPWR X
XN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kitrap_buf2_flat
