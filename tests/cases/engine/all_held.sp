One nfet with every terminal held by a source, so that the circuit has no unknown
* the nfet of kitrap_inv_1, whose tables the chain tests sweep too
Vd d 0 1.2
Vg g 0 0.9
Vs s 0 0
Vb b 0 0
xn d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.tran 10p 1n
.meas tran drain FIND i(vd) AT=0.5n
.end
