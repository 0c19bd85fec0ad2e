Sources held in series, one to ground, one as an ammeter and one between two free nodes
V1 a 0 1.8
Vm a b 0
R1 b c 1k
V2 c d 0.5
R2 d 0 2k
C1 d 0 1p

.tran 10p 1n
.meas tran supply FIND i(v1) AT=0.5n
.meas tran through FIND i(vm) AT=0.5n
.meas tran floating FIND i(v2) AT=0.5n
.meas tran lower FIND v(d) AT=0.5n
.meas tran upper FIND v(c) AT=0.5n
.end
