bias_dac code sweep bench
.include $ROOT/spice/bias_dac.spice

.param code = 4
.param iref0 = 4.5n

* ngspice puts gmin (1 pS) across every junction, which alone reads as 1.7 pA for each
* switch drain on ibias at 1.98 V. It is lowered so that the leakage figures are the model's own.
.option gmin=1e-15

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
viref iref irefsink 0
bref irefsink 0 I = {iref0}*(temper + 273.15)/300.15

* CODE PINS
vcode0 drive0 0 {vdd*(floor(code) - 2*floor(code/2))}
vcode1 drive1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 drive2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 drive3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 drive4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rcode0 drive0 code0 10k
rcode1 drive1 code1 10k
rcode2 drive2 code2 10k
rcode3 drive3 code3 10k
rcode4 drive4 code4 10k

xdut iref code0 code1 code2 code3 code4 ibias vcm vref itie itie_bpq irect vdd vss bias_dac

* LOADS
vibias ibias ibiasload 0
xibiasload ibiasload ibiasload vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
virect irect rectload 0
vrectload rectload 0 0.6
vitie itie tieload 0
xtieload tieload tieload vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtiebpqload itie_bpq itie_bpq vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
alterparam code = 0
reset
op
let current = i(vibias)
let replica = v(vcm)
set ibias0 = "$&current"
set vcm0 = "$&replica"

alterparam code = 1
reset
op
let current = i(vibias)
let replica = v(vcm)
set ibias1 = "$&current"
set vcm1 = "$&replica"

alterparam code = 2
reset
op
let current = i(vibias)
let replica = v(vcm)
set ibias2 = "$&current"
set vcm2 = "$&replica"

alterparam code = 4
reset
op
let current = i(vibias)
let replica = v(vcm)
set ibias4 = "$&current"
set vcm4 = "$&replica"

alterparam code = 16
reset
op
let current = i(vibias)
let replica = v(vcm)
set ibias16 = "$&current"
set vcm16 = "$&replica"

alterparam code = 31
reset
op
let current = i(vibias)
let replica = v(vcm)
set ibias31 = "$&current"
set vcm31 = "$&replica"

let iref_na = i(viref)*1e9
echo "iref_na = $&iref_na"
let ibias_code1_na = $ibias1*1e9
echo "ibias_code1_na = $&ibias_code1_na"
echo "vcm_code1_v = $vcm1"
let ibias_code2_na = $ibias2*1e9
echo "ibias_code2_na = $&ibias_code2_na"
echo "vcm_code2_v = $vcm2"
let ibias_code4_na = $ibias4*1e9
echo "ibias_code4_na = $&ibias_code4_na"
echo "vcm_code4_v = $vcm4"
let ibias_code16_na = $ibias16*1e9
echo "ibias_code16_na = $&ibias_code16_na"
echo "vcm_code16_v = $vcm16"
let ibias_code31_na = $ibias31*1e9
echo "ibias_code31_na = $&ibias_code31_na"
echo "vcm_code31_v = $vcm31"

* Every unit is off at code 0, so ibias there bounds the leakage of the 29 off units at code 2.
let leakage_pa = $ibias0*1e12
let leakage_pct = 100*$ibias0/$ibias2
let ratio_2_1 = $ibias2/$ibias1
let ratio_4_1 = $ibias4/$ibias1
let ratio_16_2 = $ibias16/$ibias2
let ratio_31_1 = $ibias31/$ibias1
echo "leakage_pa = $&leakage_pa"
echo "leakage_pct = $&leakage_pct"
echo "ratio_2_1 = $&ratio_2_1"
echo "ratio_4_1 = $&ratio_4_1"
echo "ratio_16_2 = $&ratio_16_2"
echo "ratio_31_1 = $&ratio_31_1"
.endc
.end
