* ${title}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

.param vdd=${vdd}
.param slew=${slew}
.param ramp={slew/0.6} start=${start}
${levels}
${latches}

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* the pin under test swings once; its source's charge over the swing gives the capacitance
${inputs}

Xdut ${ports} ${cell}
${ic}
Cload ${output} 0 ${load}

.tran ${step} ${tstop}
.meas tran charge INTEG i(${source}) FROM=0 TO=${tstop}
.end
