* ${title}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

.param vdd=${vdd}
.param slew=${slew} hold=${hold}
.param ramp={slew/0.6} start=${start} back={start+ramp+hold} window={back+ramp+hold}
* each input's first and second level, every word, the registers' levels and DOUT
${levels}

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* CLK stays low, so each register's master follows its input. An input swings to its second level at
* start and back at back, each edge 20-80% in slew.
Vclk clk 0 0
${inputs}

Xslice ${ports} ${cell}
Cload dout 0 ${load}

* every word, every latch of the registers and the output latch start at a level
${ic}

.tran ${step} {window+${step}} 0 ${max_step}
${measures}
.end
