A current source into a node that only a capacitor holds has no operating point
I1 0 float 1m
C1 float 0 1p
R1 in 0 1k
V1 in 0 1.8
.tran 10p 1n
.meas tran level FIND v(float) AT=0.5n
.end
