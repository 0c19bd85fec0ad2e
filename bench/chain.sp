* ${title}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

.param vdd=${vdd}
.param slew=${slew} load=${load}
.param ramp={slew/0.6} start=${start}

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* straight input ramp, 20-80% in slew
Vin in 0 PWL(0 0 {start} 0 {start+ramp} {vdd})

* each stage drives the next stage's input and its own load
${stages}

.tran ${step} ${tstop}
.meas tran delay TRIG v(in) VAL={0.5*vdd} RISE=1 TARG v(${last}) VAL={0.5*vdd} CROSS=1
.meas tran transition TRIG v(${last}) VAL={0.2*vdd} CROSS=1 TARG v(${last}) VAL={0.8*vdd} CROSS=1
.end
