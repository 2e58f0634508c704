* pawl_biquad envelope: mean envelope current for one input peak at f0
.param code=4 ipk=1n fsig=1k
.csparam ipk={ipk}
.csparam code={code}
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

.control
save i(vbp_sense) i(venv_sense) i(vin_sense)
echo "code = $&code"
let input_peak_na = ipk*1e9
echo "input_peak_na = $&input_peak_na"
ac dec 100 50 20k
let gain = abs(i(vbp_sense))
meas ac gain_peak max gain
let edge = gain_peak/sqrt(2)
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=1

* settle ten loop time constants 2Q/w0, but at least 2 ms for the servo, then four whole periods
let tran_f0 = sqrt(f_low*f_high)
let settle = 10*4/(2*pi*tran_f0)
if settle < 2m
  let settle = 2m
end
let step_f0 = 1/(200*tran_f0)
let stop_f0 = settle + 4/tran_f0
echo "tran_f0_hz = $&tran_f0"
alter @iin[sin] = [ 0 $&ipk $&tran_f0 ]
tran $&step_f0 $&stop_f0 0 $&step_f0
write tran.raw i(vbp_sense) i(venv_sense) i(vin_sense)
.endc
.end
