* ${title}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

.param vdd=${vdd}
.param slew=${slew} load=${load} high=${high} low=${low}
.param ramp={slew/0.6} start=${start} fall={start+ramp+high} window={fall+ramp+low}
* the cycle's address, data and write enable, the registers' levels before the edge, every word, and
* DOUT before the edge
${levels}

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* CLK rises at start, 20-80% in slew, stays high for high past its ramp and falls with the same ramp;
* the inputs hold their levels through the cycle
Vclk clk 0 PWL(0 0 {start} 0 {start+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
${inputs}

Xslice ${ports} ${cell}
Cload dout 0 {load}

* every word, every latch of the registers and the output latch start at a level
${ic}

* The run goes one step past the window, as in the cells' arc deck.
.tran ${step} {window+${step}} 0 ${max_step}
.meas tran delay TRIG v(clk) VAL={0.5*vdd} RISE=1 TARG v(dout) VAL={0.5*vdd} CROSS=1
.meas tran transition TRIG v(dout) VAL={0.2*vdd} CROSS=1 TARG v(dout) VAL={0.8*vdd} CROSS=1
.meas tran settled FIND v(dout) AT={fall}
.meas tran ended FIND v(dout) AT={window}
.meas tran sae FIND v(${sae}) AT={fall}
.meas tran bl FIND v(${bl}) WHEN v(${sae})={0.5*vdd} RISE=1
.meas tran blb FIND v(${blb}) WHEN v(${sae})={0.5*vdd} RISE=1
.meas tran bl_end FIND v(${bl}) AT={window}
.meas tran blb_end FIND v(${blb}) AT={window}
.meas tran idle FIND i(vvpwr) AT={start}
.meas tran high_charge INTEG i(vvpwr) FROM=0 TO={fall}
.meas tran low_charge INTEG i(vvpwr) FROM={fall} TO={window}
${stored}
.end
