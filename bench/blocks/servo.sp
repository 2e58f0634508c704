* Offset servo with the rectifier: loop gain at the null, broken at the servo's output, and their noise into the rectifier
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/servo.spice
.include $ROOT/bench/reference.spice

.param code=4
.param vref_level=0.65 bp_level=0.40
* bp's capacitance on the source side of the channel's ammeter (wiring and gm_q's copy output) and
* the wiring of the servo's output. The model bench sets them from the netlists and the ota bench.
.param c_bp=40f c_servo=10f
.option gmin=1e-15

vdd vdd 0 {vdd}
vref vref 0 dc {vref_level} ac 0

* LOOP
* ibias is the code-scaled line on a unit of the core's vbn diode, irect the DAC's fixed leg.
* bp carries gm_q's copy output (10 GOhm) and the capacitance c_bp, and vamm reads the current into
* the rectifier as the channel's ammeter does. For the loop gain the loop is closed at DC through
* lbreak, so the integrator finds its null, and open above a few mHz, where cbreak holds the
* servo's output and vout reads its current.
bibn vdd ibias i={code*iref0/4*(temper+273.15)/300.15}
xibn1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xibn2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
birect vdd irect i={iref0/4*(temper+273.15)/300.15}
iinj 0 bp dc 0 ac 1
vmid mid 0 {bp_level}
rbp bp mid 10G noisy=0
cbp bp 0 {c_bp}
vamm bp bprect 0
cwire_bprect bprect 0 5f
hamm namm 0 vamm 1
xrect bprect env sense_pos sense_neg rect_loop rect_loop irect ibias vdd 0 rectifier
xservo sense_pos sense_neg out ibias irect vref 0 0 vdd 0 servo
cwire_sense_pos sense_pos 0 5f
cwire_sense_neg sense_neg 0 5f
cwire_out out 0 {c_servo}
xload env env 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
lbreak out bp 1e9
cbreak out held 1
vout held 0 0
hout nout 0 vout 1

* LOOP GAIN AND THE RECTIFIER'S SHARE
* T = -i(vout)/i(iinj): a positive current into the rectifier makes the servo sink. i(vamm) is the
* share of a current into bp that enters the rectifier, the rest charging bp's capacitance.
.control
ac dec 40 1 1meg
write servo_loop.raw i(vout) i(vamm)
let gain = mag(i(vout))
let phase = 180/pi*cph(-i(vout))
let unity = -1
let crossing = -1e3
meas ac unity when gain=1 fall=1
meas ac crossing find phase when gain=1 fall=1
if unity <= 0
  echo "error: the servo loop gain never falls through one"
  quit 1
end
let servo_ugf_hz = unity
let servo_pm_deg = 180 + crossing
meas ac servo_gain_10hz find gain at=10
echo "servo_ugf_hz = $&servo_ugf_hz"
echo "servo_pm_deg = $&servo_pm_deg"

* WITH THE LOOP CLOSED
* The current into the rectifier for 1 V of ac on vref, which the servo's output pair compares
* with its integrator. Then the noise: the rectifier's input follower puts its noise voltage
* across bp's capacitance, and the servo carries the noise of the sense path, so both are read
* as the channel reads them.
alter lbreak = 1e-9
alter cbreak = 1e-18
alter @iinj[acmag] = 0
alter @vref[acmag] = 1
ac dec 40 1 1meg
write servo_vref.raw i(vamm)
noise v(namm) iinj dec 20 20 200k
setplot previous
write servo_noise.raw onoise_spectrum
.endc
.end
