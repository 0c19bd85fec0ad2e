* kitrap_leaf_1: inverter that the buffers of the hierarchy tests instance from this file
.subckt kitrap_leaf_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kitrap_leaf_1
