* pawl_biquad wake: code 4, park at code 0, then code 4 again, with the supply up throughout
.param code=4 ipk=0 fsig=1k park_ms=300
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

* PARK LENGTH
* The parked core runs on the pA leakage of the off bits, so z1 and z2 drift for hundreds of ms.
* At ff_hot the wake read 7.0 ms after a 30 ms park and 9.05 ms after 300 ms, and with a coarser
* step 9.07 ms after 300 ms and 8.94 ms after 1 s.
* The length reaches the control section as the value of an unconnected source.
vpark_length park_length 0 {park_ms}

* Gear integration, as in the startup bench, so that the settled servo and supply currents do
* not ring between time points.
.option method=gear

.control
save i(vdd_sense) i(vref_sense) i(venv_sense) i(vservo_sense) xdut.xcore.z1 xdut.xcore.z2 xdut.xcore.f2 bp xdut.xservo.int

* CODE PINS
* Every pin that is high at the running code falls to vss at park_s and rises again at wake_s,
* with 1 us edges, through the fixture's 10 kOhm.
let park_s = 1m
let wake_s = park_s + @vpark_length[dc]*1m
let stop_s = wake_s + 25m
let edge_s = 1u
let park_end_s = park_s + edge_s
let wake_end_s = wake_s + edge_s
let level = @vcode0[dc]
alter @vcode0[pwl] = [ 0 $&level $&park_s $&level $&park_end_s 0 $&wake_s 0 $&wake_end_s $&level ]
let level = @vcode1[dc]
alter @vcode1[pwl] = [ 0 $&level $&park_s $&level $&park_end_s 0 $&wake_s 0 $&wake_end_s $&level ]
let level = @vcode2[dc]
alter @vcode2[pwl] = [ 0 $&level $&park_s $&level $&park_end_s 0 $&wake_s 0 $&wake_end_s $&level ]
let level = @vcode3[dc]
alter @vcode3[pwl] = [ 0 $&level $&park_s $&level $&park_end_s 0 $&wake_s 0 $&wake_end_s $&level ]
let level = @vcode4[dc]
alter @vcode4[pwl] = [ 0 $&level $&park_s $&level $&park_end_s 0 $&wake_s 0 $&wake_end_s $&level ]

* 20 us, as in the startup bench. A 100 us step read 8.9 ms at tt against 7.6 ms, because it
* misses the swing of bp that the servo integrates just after the wake.
tran 20u $&stop_s 0 20u

* PARKED STATE
* Read over the last 10 ms of the park. A measure that finds nothing keeps its old value, so
* each starts from a value that the checks below refuse.
let window_s = wake_s - 10m
let envelope = 1
let supply = 1
let reference = -1
let z1_start = -1
let z1_end = -1
let z2_start = -1
let z2_end = -1
meas tran envelope avg i(venv_sense) from=$&window_s to=$&wake_s
meas tran supply avg i(vdd_sense) from=$&window_s to=$&wake_s
meas tran reference avg i(vref_sense) from=$&window_s to=$&wake_s
meas tran z1_start find v(xdut.xcore.z1) at=$&window_s
meas tran z1_end find v(xdut.xcore.z1) at=$&wake_s
meas tran z2_start find v(xdut.xcore.z2) at=$&window_s
meas tran z2_end find v(xdut.xcore.z2) at=$&wake_s
if envelope = 1 or supply = 1 or reference = -1 or z1_start = -1 or z1_end = -1 or z2_start = -1 or z2_end = -1
  echo "error: a measure of the parked state found nothing"
  quit 1
end
let idle_code0_pa = envelope*1e12
let supply_code0_na = (-supply - reference)*1e9
let z1_drift_mv_ms = (z1_end - z1_start)*1e3/((wake_s - window_s)*1e3)
let z2_drift_mv_ms = (z2_end - z2_start)*1e3/((wake_s - window_s)*1e3)
echo "idle_code0_pa = $&idle_code0_pa"
echo "supply_code0_na = $&supply_code0_na"
echo "park_z1_drift_mv_ms = $&z1_drift_mv_ms"
echo "park_z2_drift_mv_ms = $&z2_drift_mv_ms"
echo "wake_s = $&wake_s"

let z1 = v(xdut.xcore.z1)
let z2 = v(xdut.xcore.z2)
let f2 = v(xdut.xcore.f2)
let int = v(xdut.xservo.int)
write tran.raw i(vdd_sense) i(vservo_sense) i(venv_sense) z1 z2 f2 bp int
.endc
.end
