* pawl_biquad ac: band-pass response at code 4
.param code=4 ipk=0 fsig=1k
.csparam code={code}
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

.control
echo "code = $&code"

* loop operating point, which shows a z node driven to a rail by offsets
op
let z1_v = v(xdut.xcore.z1)
let z2_v = v(xdut.xcore.z2)
echo "z1_v = $&z1_v"
echo "z2_v = $&z2_v"

save i(vbp_sense)
ac dec 100 50 20k
write ac.raw i(vbp_sense)
.endc
.end
