Suffix mil in the contexts of a transient
* 1000mil is 0.0254 as a literal and 1 in numparam
va a 0 pwl(0 0 1000mil 1)
ra a 0 1k
cn n 0 1p
rn n 0 1e15
.ic v(n)=1000mil
.tran 100u 2000mil
.meas tran at_bare FIND v(a) AT=500mil
.meas tran when_bare WHEN v(a)=500mil
.meas tran when_braced WHEN v(a)={500mil}
.end
