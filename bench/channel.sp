* pawl_biquad channel: envelope at f0 and at 4 f0 for 1 nA peak inputs
.param code=4 ipk=1n fsig=1k
.csparam ipk={ipk}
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

* settle ten loop time constants 2Q/w0, then four whole periods at f0 and sixteen at 4 f0, T/200
let tran_f0 = sqrt(f_low*f_high)
let tran_4f0 = 4*tran_f0
let settle = 10*4/(2*pi*tran_f0)
let step_f0 = 1/(200*tran_f0)
let stop_f0 = settle + 4/tran_f0
let step_4f0 = 1/(200*tran_4f0)
let stop_4f0 = settle + 16/tran_4f0
echo "tran_f0_hz = $&tran_f0"
echo "tran_4f0_hz = $&tran_4f0"
set freq_4f0 = "$&tran_4f0"
set run_f0 = "$&step_f0 $&stop_f0 0 $&step_f0"
set run_4f0 = "$&step_4f0 $&stop_4f0 0 $&step_4f0"

* alter, not alterparam and reset, which would reparse the netlist and its model cards
alter @iin[sin] = [ 0 $&ipk $&tran_f0 ]
tran $run_f0
write tran.raw i(vbp_sense) i(venv_sense) i(vin_sense) vcm

alter @iin[sin] = [ 0 $&ipk $freq_4f0 ]
tran $run_4f0
write tran_4f0.raw i(venv_sense)
.endc
.end
