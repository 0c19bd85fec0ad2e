* ${title}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

.param vdd=${vdd}

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* clock, address, data and write enable of every cycle
${stimulus}

Xslice ${ports} ${cell}
Cload dout 0 ${load}

* every word and every latch starts at a level
${ic}

* The end lies halfway between two print steps, where ngspice ends a quiet run cleanly.
.tran ${step} ${stop} 0 ${max_step}
${measures}
.end
