* pawl_biquad offset: envelope with no input, then at 0.1 and 0.2 nA peak at f0, in one transient
.param code=4 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

* TONES
* Two equal delayed sines beside the fixture's idle source. The second starts a whole number of
* periods after the first, so the two add in phase to 0.2 nA peak.
itone_small vss source dc 0 sin(0 0 1k 0)
itone_large vss source dc 0 sin(0 0 1k 0)

.control
save i(venv_sense) i(vbp_sense) i(vservo_sense)
ac dec 40 100 50k
let gain = abs(i(vbp_sense))
meas ac gain_peak max gain
let edge = gain_peak/sqrt(2)
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=1

* The run starts from the operating point, where the servo already holds its null. Each tone
* settles for ten loop time constants 2Q/w0, but never less than 2 ms, and is then read over
* its last two periods. At code 31 the loop settles in 0.8 ms, while the rectifier's mirror
* nodes, charged by a 0.1 nA tone, take about 1.5 ms.
* Parameters are changed by alter, not alterparam, because alterparam and reset reparse the
* netlist with its model cards, which took most of the run's time.
let tran_f0 = sqrt(f_low*f_high)
let settle = 10*4/(2*pi*tran_f0)
if settle < 2m
  let settle = 2m
end
let periods = ceil(settle*tran_f0) + 2
let tone_small_s = 3/tran_f0
let tone_large_s = tone_small_s + periods/tran_f0
let stop = tone_large_s + periods/tran_f0
let step = 1/(200*tran_f0)
echo "tran_f0_hz = $&tran_f0"
echo "tone_small_s = $&tone_small_s"
echo "tone_large_s = $&tone_large_s"
alter @itone_small[sin] = [ 0 0.1n $&tran_f0 $&tone_small_s ]
alter @itone_large[sin] = [ 0 0.1n $&tran_f0 $&tone_large_s ]

tran $&step $&stop 0 $&step
write tran.raw i(venv_sense) i(vbp_sense) i(vservo_sense)
.endc
.end
