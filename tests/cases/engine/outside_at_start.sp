RC node held high from the start, loaded by one nfet, for device table stand-ins
vin in 0 1.8
r1 in out 1k
c1 out 0 1p
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.tran 1p 1n
.meas tran level FIND v(out) AT=0.5n
.end
