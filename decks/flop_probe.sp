* ${title}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

.param vdd=${vdd}
.param load=${load} window=1n check=1n
${latches}

* D starts at d0 and takes d1 and d2 at its two edges, each a straight ramp of dramp centred on its time.
* The clock's corners are given as they come, because its edges overlap in a pulse shorter than a ramp.
.param d0=0 d1=0 d2=0 dfirst=1n dsecond=2n dramp=1n
.param cv0=0 ct1=1n cv1=0 ct2=2n cv2=1 ct3=3n cv3=1 ct4=4n cv4=1

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

Vd ${data} 0 PWL(0 {d0*vdd} {dfirst-dramp/2} {d0*vdd} {dfirst+dramp/2} {d1*vdd} {dsecond-dramp/2} {d1*vdd}
+ {dsecond+dramp/2} {d2*vdd})
Vclk ${clock} 0 PWL(0 {cv0*vdd} {ct1} {cv1*vdd} {ct2} {cv2*vdd} {ct3} {cv3*vdd} {ct4} {cv4*vdd})

Xdut ${ports} ${cell}
${ic}
Cload ${output} 0 {load}

* ngspice stopped with "timestep too small" at the very end of some runs whose end fell on a whole number
* of print steps, so the window puts it halfway between two.
.tran ${step} {window+${step}}
.meas tran captured FIND v(${output}) AT={check}
.meas tran clock_to_q TRIG v(${clock}) VAL={0.5*vdd} RISE=1 TARG v(${output}) VAL={0.5*vdd} CROSS=1
.end
