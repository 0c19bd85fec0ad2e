Two voltage sources in parallel close a loop
V1 a 0 1.8
V2 a 0 1.2
R1 a 0 1k
.tran 10p 1n
.meas tran level FIND v(a) AT=0.5n
.end
