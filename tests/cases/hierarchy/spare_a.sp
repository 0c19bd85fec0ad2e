* kitrap_spare_a: an inverter, and a shared subcircuit that the other spare file defines too
.subckt kitrap_spare_a A VGND VNB VPB VPWR Y
x_inv A VGND VNB VPB VPWR Y kitrap_shared
.ends kitrap_spare_a

.subckt kitrap_shared A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kitrap_shared
