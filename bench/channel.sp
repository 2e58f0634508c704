* pawl_biquad channel: envelope at f0 and at 4 f0 for 1 nA peak inputs
.param code=4 ipk=1n fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

.control
save i(vbp_sense) i(venv_sense) i(vin_sense) i(vref_sense) vcm
op
let iref_na = i(vref_sense)*1e9
echo "iref_na = $&iref_na"

ac dec 100 50 20k
let gain = abs(i(vbp_sense))
meas ac gain_peak max gain
let edge = gain_peak/sqrt(2)
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=1
let tran_f0 = sqrt(f_low*f_high)
let tran_4f0 = 4*tran_f0
echo "tran_f0_hz = $&tran_f0"
echo "tran_4f0_hz = $&tran_4f0"

* f0, settled for ten loop time constants, four whole periods at T/200
alterparam fsig=$&tran_f0
reset
let period = 1/tran_f0
let step = period/200
let stop = 10*4/(2*pi*tran_f0) + 4*period
tran $&step $&stop 0 $&step
write tran.raw i(vbp_sense) i(venv_sense) i(vin_sense) vcm

* 4 f0, same settling and sixteen periods
alterparam fsig=$&tran_4f0
reset
let period = 1/tran_4f0
let step = period/200
let stop = 10*4/(2*pi*tran_f0) + 16*period
tran $&step $&stop 0 $&step
write tran_4f0.raw i(venv_sense)
.endc
.end
