* ${title}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

.param vdd=${vdd}
.param slew=${slew} load=${load} window=${window}
.param ramp={slew/0.6} start=${start}
${levels}
${latches}

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* straight input ramps, 20-80% in slew; ref marks the input edge for the trigger
${inputs}
Vref ref 0 PWL(0 0 {start} 0 {start+ramp} {vdd})

Xdut ${ports} ${cell}
${ic}
Cload ${output} 0 {load}

* The run goes one step past the window, because for some run lengths ngspice's last time point falls
* short of the end it was given and a FIND there fails.
.tran ${step} {window+${step}}
.meas tran delay TRIG v(ref) VAL={0.5*vdd} CROSS=1 TARG v(${output}) VAL={0.5*vdd} CROSS=1
.meas tran transition TRIG v(${output}) VAL={0.2*vdd} CROSS=1 TARG v(${output}) VAL={0.8*vdd} CROSS=1
.meas tran settled FIND v(${output}) AT={window}
.meas tran idle FIND i(vvpwr) AT=${start}
.meas tran supply_charge INTEG i(vvpwr) FROM=0 TO={window}
.end
