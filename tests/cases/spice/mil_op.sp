Suffix mil in each context of an operating point
* 1000mil is 0.0254 as a literal and 1 in numparam
.param pbare=1000mil
.temp {10000mil}
.subckt rr a b rv=1000mil
r1 a b {rv}
.ends rr

vr ra 0 1
r1 ra 0 1000mil
r2 ra 0 {1000mil}
r3 ra 0 '1000mil'
r4 ra 0 {pbare}
x1 ra 0 rr
x2 ra 0 rr rv=2000mil
c1 ra 0 1000mil
c2 ra 0 {1000mil}

vd d 0 1000mil
ve e 0 dc 1000mil
vf f 0 pwl(0 1000mil 1 1000mil)
vg g 0 pulse(1000mil 0 1 1 1 1 4)
vh h 0 {1000mil}
rd d 0 1
re e 0 1
rf f 0 1
rg g 0 1
rh h 0 1
.end
