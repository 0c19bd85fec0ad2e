* kitrap_nand3_1: three-input nand of the slice's row decoder, sky130_fd_pr 1.8 V devices

* A contacted diffusion reaches 0.29 um past the gate: area w*0.29, perimeter 2*(w+0.29).
* The two nodes of the series stack are 0.21 um long with no contact, and each nfet on either
* side takes half of one: area w*0.105, perimeter w+0.21.
.subckt kitrap_nand3_1 A B C VGND VNB VPB VPWR Y
XNA Y A mid_ab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.06825 pd=1.88 ps=0.86
XNB mid_ab B mid_bc VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.06825 as=0.06825 pd=0.86 ps=0.86
XNC mid_bc C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.06825 as=0.1885 pd=0.86 ps=1.88
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kitrap_nand3_1
