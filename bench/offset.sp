* pawl_biquad offset: envelope with no input, and at 0.1 and 0.2 nA peak at f0
.param code=4 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}
.option klu

.control
save i(venv_sense) i(vbp_sense) i(vservo_sense)
ac dec 40 100 50k
let gain = abs(i(vbp_sense))
meas ac gain_peak max gain
let edge = gain_peak/sqrt(2)
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=1

* The runs start from the operating point, where the servo already holds its null. Each tone
* settles for ten loop time constants 2Q/w0, but never less than 2 ms. At code 31 the loop
* settles in 0.8 ms, while the rectifier's mirror nodes, charged by a 0.1 nA tone, take about
* 1.5 ms. A tone's onset also shifts the servo by about f_s/f0 of its peak, with a time constant
* of 1.6 ms at code 31, which moves the envelope by under 0.1 pA.
let tran_f0 = sqrt(f_low*f_high)
let settle = 10*4/(2*pi*tran_f0)
if settle < 2m
  let settle = 2m
end
let step_f0 = 1/(200*tran_f0)
let stop_f0 = settle + 2/tran_f0
let stop_idle = 2.5/tran_f0
echo "tran_f0_hz = $&tran_f0"
set run_f0 = "$&step_f0 $&stop_f0 0 $&step_f0"
set run_idle = "$&step_f0 $&stop_idle 0 $&step_f0"
set freq_f0 = "$&tran_f0"

* IDLE
tran $run_idle
write tran_idle.raw i(venv_sense) i(vbp_sense) i(vservo_sense)

* 0.1 NA PEAK
alterparam fsig=$freq_f0
alterparam ipk=0.1n
reset
tran $run_f0
write tran_small.raw i(venv_sense) i(vbp_sense) i(vservo_sense)

* 0.2 NA PEAK
alterparam ipk=0.2n
reset
tran $run_f0
write tran_large.raw i(venv_sense) i(vbp_sense) i(vservo_sense)
.endc
.end
