* pawl_biquad burst: 20 periods of 3 nA peak at f0 from the servo's null, then silence
.param code=4 ipk=0 fsig=1k peak=3n after=16
.csparam peak={peak}
.csparam after={after}
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

* Gear integration, because the trapezoidal rule rang on the overload flag's timer while its
* trip device was on, and froze it up to 0.7 V off vdd when the device turned off.
.option method=gear

* BURST
* The second source starts twenty whole periods after the first with the opposite sign, so
* the two cancel exactly from then on.
iburst_on vss source dc 0 sin(0 0 1k 0)
iburst_off vss source dc 0 sin(0 0 1k 0)

.control
save i(venv_sense) i(vservo_sense) i(vbp_sense) v(in)
ac dec 40 100 50k
let gain = abs(i(vbp_sense))
meas ac gain_peak max gain
let edge = gain_peak/sqrt(2)
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=1

* The run starts from the operating point, where the servo holds its null, and ends sixteen
* periods after the burst, which leaves six periods past the limit of ten to see the envelope stay.
* peak and after change the burst and the run's end, for runs of the upper codes outside the rows.
let tran_f0 = sqrt(f_low*f_high)
let burst_start_s = 3/tran_f0
let burst_end_s = burst_start_s + 20/tran_f0
let stop = burst_end_s + after/tran_f0
let step = 1/(200*tran_f0)
echo "tran_f0_hz = $&tran_f0"
echo "burst_start_s = $&burst_start_s"
echo "burst_end_s = $&burst_end_s"
let off_peak = -peak
alter @iburst_on[sin] = [ 0 $&peak $&tran_f0 $&burst_start_s ]
alter @iburst_off[sin] = [ 0 $&off_peak $&tran_f0 $&burst_end_s ]

tran $&step $&stop 0 $&step
write tran.raw i(venv_sense) i(vservo_sense) v(in)
.endc
.end
