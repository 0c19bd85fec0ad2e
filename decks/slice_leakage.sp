* ${title}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

.param vdd=${vdd}
* CLK's and each input's level, every word, the registers' levels and DOUT
${levels}

* supplies; the ground source is turned round and read, as in the cells' leakage deck
Vvpwr vpwr 0 {vdd}
Vvgnd 0 vgnd 0

* CLK and the inputs held at the state under test
Vclk clk 0 {clk*vdd}
${inputs}

Xslice ${ports} ${cell}

* every word, every latch of the registers and the output latch start at a level
${ic}

* As in the cells' leakage deck: gear, the table sweep's gmin, and a step free to grow once the nodes
* that the .ic set have settled.
.option method=gear gmin=${gmin}
.tran ${step} ${tstop} 0 ${tstop}
.meas tran supply FIND i(vvgnd) AT=${tstop}
.end
