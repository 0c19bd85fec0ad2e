* special_nfet_01v8 at the sizes of the kit's dfxtp_1 and in its other bin
.lib "${models}" ${process}
.temp ${temp}

.param vdd=${vdd}
Vvdd vdd 0 {vdd}
Vg g 0 PWL(0 0 0.1n 0 0.2n {vdd})

* a pass gate charging its load from the supply
xpass vdd g pass 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Cpass pass 0 2f

* a pull-down against a resistor
Rup vdd down 20k
xdown down g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
Cdown down 0 2f

.tran 1p 2n
.meas tran pass_rise TRIG v(g) VAL={0.5*vdd} RISE=1 TARG v(pass) VAL={0.4*vdd} RISE=1
.meas tran pass_level FIND v(pass) AT=2n
.meas tran down_fall TRIG v(g) VAL={0.5*vdd} RISE=1 TARG v(down) VAL={0.5*vdd} FALL=1
.meas tran down_level FIND v(down) AT=2n
.meas tran supply FIND i(vvdd) AT=2n
.end
