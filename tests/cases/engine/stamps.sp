Two devices, a resistor, a capacitor, a current source and a held node, for the stamping test
vin in 0 1.2
r1 in a 2k
c1 a b 3f
i1 b 0 1u
xn a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp b a in in sky130_fd_pr__pfet_01v8 w=1 l=0.15
.tran 1p 1n
.meas tran level FIND v(a) AT=0.5n
.end
