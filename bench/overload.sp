* pawl_biquad overload: envelope as the input peak at f0 steps through 0.1, 0.3, 1, 3 and 10 nA
.param code=4 ipk=0 fsig=1k scale=1
.csparam scale={scale}
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

* Gear integration, because the trapezoidal rule rang on the overload flag's timer while its
* trip device was on, and froze it up to 0.7 V off vdd when the device turned off.
.option method=gear

* STEPS
* Each source adds the rise to the next peak. They start whole periods apart, so all five
* add in phase. scale multiplies every peak, for runs of the upper codes outside the rows.
istep1 vss source dc 0 sin(0 0 1k 0)
istep2 vss source dc 0 sin(0 0 1k 0)
istep3 vss source dc 0 sin(0 0 1k 0)
istep4 vss source dc 0 sin(0 0 1k 0)
istep5 vss source dc 0 sin(0 0 1k 0)

.control
save i(venv_sense) i(vservo_sense) i(vbp_sense) v(in)
ac dec 40 100 50k
let gain = abs(i(vbp_sense))
meas ac gain_peak max gain
let edge = gain_peak/sqrt(2)
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=1

* The run starts from the operating point, where the servo holds its null. Each step lasts
* ten 2Q/w0 but at least 2 ms, as in the offset bench, and is read over its last periods.
let tran_f0 = sqrt(f_low*f_high)
let settle = 10*4/(2*pi*tran_f0)
if settle < 2m
  let settle = 2m
end
let periods = ceil(settle*tran_f0) + 2
let step1_s = 2/tran_f0
let step2_s = step1_s + periods/tran_f0
let step3_s = step2_s + periods/tran_f0
let step4_s = step3_s + periods/tran_f0
let step5_s = step4_s + periods/tran_f0
let stop = step5_s + periods/tran_f0
let step = 1/(200*tran_f0)
echo "tran_f0_hz = $&tran_f0"
echo "step1_s = $&step1_s"
echo "step2_s = $&step2_s"
echo "step3_s = $&step3_s"
echo "step4_s = $&step4_s"
echo "step5_s = $&step5_s"
let peak1 = 0.1e-9*scale
alter @istep1[sin] = [ 0 $&peak1 $&tran_f0 $&step1_s ]
let peak2 = 0.2e-9*scale
alter @istep2[sin] = [ 0 $&peak2 $&tran_f0 $&step2_s ]
let peak3 = 0.7e-9*scale
alter @istep3[sin] = [ 0 $&peak3 $&tran_f0 $&step3_s ]
let peak4 = 2e-9*scale
alter @istep4[sin] = [ 0 $&peak4 $&tran_f0 $&step4_s ]
let peak5 = 7e-9*scale
alter @istep5[sin] = [ 0 $&peak5 $&tran_f0 $&step5_s ]

tran $&step $&stop 0 $&step
write tran.raw i(venv_sense) i(vservo_sense) v(in)
.endc
.end
