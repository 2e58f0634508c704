* pawl_biquad codechange: code 31 running with no input, then code 1 from 1 ms
.param code=31 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

* Gear integration, as in the startup bench
.option method=gear

.control
save i(vdd_sense) i(venv_sense) i(vservo_sense) xdut.xcore.z1 xdut.xcore.z2 xdut.xcore.f2 bp xdut.xservo.int

* CODE PINS
* code 31 to code 1: pins 1 to 4 fall at wake_s with 1 us edges, through the fixture's 10 kOhm
let wake_s = 1m
let edge_s = wake_s + 1u
let stop_s = wake_s + 40m
let level = @vcode1[dc]
alter @vcode1[pwl] = [ 0 $&level $&wake_s $&level $&edge_s 0 ]
alter @vcode2[pwl] = [ 0 $&level $&wake_s $&level $&edge_s 0 ]
alter @vcode3[pwl] = [ 0 $&level $&wake_s $&level $&edge_s 0 ]
alter @vcode4[pwl] = [ 0 $&level $&wake_s $&level $&edge_s 0 ]
echo "wake_s = $&wake_s"
tran 20u $&stop_s 0 20u

* ENVELOPE AFTER THE CHANGE
* means over half a millisecond ending 1, 5, 10 and 20 ms after the change
foreach after 1 5 10 20
  let from = (1 + $after - 0.5)*1m
  let to = (1 + $after)*1m
  let found = -1e30
  meas tran found avg i(venv_sense) from=$&from to=$&to
  if found < -1e29
    echo "error: envelope measure failed $after ms after the change"
    quit 1
  end
  let envelope_pa = found*1e12
  echo "envelope_{$after}ms_pa = $&envelope_pa"
end
let z1 = v(xdut.xcore.z1)
let z2 = v(xdut.xcore.z2)
let f2 = v(xdut.xcore.f2)
let int = v(xdut.xservo.int)
write tran.raw i(vdd_sense) i(vservo_sense) z1 z2 f2 bp int
.endc
.end
