* biquad_core alone: code-4 bias from the testbench, band-pass response at bp
.include $ROOT/spice/cf.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/gm_q.spice
.include $ROOT/spice/cfta.spice
.include $ROOT/spice/core_lines.spice
.include $ROOT/spice/biquad_core.spice
.include $ROOT/bench/reference.spice

.param code=4
.option gmin=1e-15

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vref vref 0 0.65

* BIAS
* ibn is sourced into the pin, as the bias DAC does, at the bench reference's unit.
bibn bench ibn i={code*iref0/4*(temper+273.15)/300.15}

* VCM REPLICA
* A copy of the aux-amp device at I_B/4, buffered so that it carries no current.
bvcm bench vcmr i={code*iref0/16*(temper+273.15)/300.15}
xvcm vcmr vcmr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
evcm vcm 0 vcmr 0 1

* INPUT SOURCE
iin 0 in dc 0 ac 1
cin in 0 1p
rin in vcm 100meg

* CORE
xcore in bp lp bpq ibn vref vdd 0 biquad_core

* LOADS
vbp_sense bp bpload 0
vbpload bpload 0 0.6
itie_lp bench lp 3n
xtie_lp lp lp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
itie_bpq bench bpq 3n
xtie_bpq bpq bpq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let idd_na = -i(vdd)*1e9
let z1 = v(xcore.z1)
let z2 = v(xcore.z2)
let f1 = v(in)
let f2 = v(xcore.f2)
echo "idd_na = $&idd_na"
echo "z1_v = $&z1"
echo "z2_v = $&z2"
echo "f1_v = $&f1"
echo "f2_v = $&f2"

ac dec 400 10 100k
let gain = mag(i(vbp_sense))
let peak = vecmax(gain)
let level = peak/sqrt(2)
meas ac f_low when gain=level rise=1
meas ac f_high when gain=level fall=1
let f0_hz = sqrt(f_low*f_high)
let q = f0_hz/(f_high - f_low)
let gain_db = 20*log10(peak)
echo "f0_hz = $&f0_hz"
echo "q = $&q"
echo "gain_db = $&gain_db"
.endc
.end
