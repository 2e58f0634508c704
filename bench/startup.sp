* pawl_biquad startup: supply ramp in 100 us with every node at 0 V
.param code=4 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 pwl(0 0 100u {vdd})

* Gear integration, because the trapezoidal rule left the servo current and the supply current
* alternating between two values on successive time points once every node had settled.
.option method=gear

.control
save i(vdd_sense) i(vservo_sense) xdut.xcore.z1 xdut.xcore.z2 xdut.xcore.f2 bp xdut.xservo.int
tran 20u 40m 0 20u uic
let z1 = v(xdut.xcore.z1)
let z2 = v(xdut.xcore.z2)
let f2 = v(xdut.xcore.f2)
let int = v(xdut.xservo.int)
write tran.raw i(vdd_sense) i(vservo_sense) z1 z2 f2 bp int
.endc
.end
