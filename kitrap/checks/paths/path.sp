* ${title}
.lib "${models}" ${process}
${includes}
.temp ${temp}

.param vdd=${vdd} period=${period} data_from=1 data_to=0
.param clock_ramp={${clock_slew}/0.6} data_ramp={${data_slew}/0.6}
.param first=${first} high=${high} change=${change} prime=${prime} launch=${launch} sample=${sample}
.param capture={launch+period}

* supplies, and the side inputs held at 1
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vside side 0 {vdd}

* The first edge sets the launching flop to data_from, and a second edge on the capturing flop alone
* takes in its image, so both states are known before the launching edge. The capturing flop has a
* clock source of its own, low from well before the launching edge, because a clock of 50% duty with
* these ramps would not fit the shortest periods of the search.
Vclock clock 0 PWL(0 0 {first-clock_ramp/2} 0 {first+clock_ramp/2} {vdd} {first+high-clock_ramp/2} {vdd}
+ {first+high+clock_ramp/2} 0 {launch-clock_ramp/2} 0 {launch+clock_ramp/2} {vdd})
Vclock_capture clock_capture 0 PWL(0 0 {first-clock_ramp/2} 0 {first+clock_ramp/2} {vdd}
+ {first+high-clock_ramp/2} {vdd} {first+high+clock_ramp/2} 0 {prime-clock_ramp/2} 0 {prime+clock_ramp/2} {vdd}
+ {prime+high-clock_ramp/2} {vdd} {prime+high+clock_ramp/2} 0 {capture-clock_ramp/2} 0 {capture+clock_ramp/2} {vdd})
Vdata data 0 PWL(0 {data_from*vdd} {change-data_ramp/2} {data_from*vdd} {change+data_ramp/2} {data_to*vdd})

${instances}

.tran ${step} {capture+sample+${step}}
.meas tran arrival TRIG v(clock) VAL={vdd/2} TD={launch-clock_ramp} RISE=1 TARG v(${endpoint}) VAL={vdd/2} TD={launch-clock_ramp} CROSS=1
.meas tran clock_to_q TRIG v(clock_capture) VAL={vdd/2} TD={capture-clock_ramp} RISE=1 TARG v(${captured}) VAL={vdd/2} TD={capture-clock_ramp} CROSS=1
.meas tran launched_before FIND v(${launched}) AT={launch-clock_ramp}
.meas tran held FIND v(${captured}) AT={launch-clock_ramp}
.meas tran data_after FIND v(${endpoint}) AT={capture+sample}
.meas tran captured FIND v(${captured}) AT={capture+sample}
.end
