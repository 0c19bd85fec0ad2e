* ${title}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

.param vdd=${vdd}
${levels}
${latches}

* supplies
* We read the leakage in the ground source, turned round so that its current has the sign of the
* supply's. The two are equal, as the kit's nfet_01v8 and pfet_01v8 models carry no gate current, but
* ngspice reads the VPWR current of the least state at ff, -40 C, 0.1 fA, as anything from 0.12 to
* 0.17 fA, where the ground source holds it to 0.5%.
Vvpwr vpwr 0 {vdd}
Vvgnd 0 vgnd 0

* inputs held at the state under test
${inputs}

Xdut ${ports} ${cell}
${ic}

* ngspice's trapezoidal steps ring about its operating point by a few tenths of a pA, which is 5% of
* an off inv_1 read at one instant, so the deck integrates with gear. The default gmin of 1 pS across
* every junction would be most of that inv_1's leakage, so the deck takes the table sweep's gmin. Our
* solver starts from its own operating point, takes no .option and has its gmin from the same deck.
* Nothing moves after the operating point, so the step may grow to the whole run. With the step held
* to 5 ps, ngspice's reading of the least state ends 0.3% from its operating point, and free, 0.1%.
.option method=gear gmin=${gmin}
.tran ${step} ${tstop} 0 ${tstop}
.meas tran supply FIND i(vvgnd) AT=${tstop}
.end
