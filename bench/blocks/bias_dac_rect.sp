bias_dac irect compliance bench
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

xdut iref code0 code1 code2 code3 code4 ibias vcm vref itie itie_bpq irect park vdd vss bias_dac

* LOADS
vibias ibias ibiasload 0
xibiasload ibiasload ibiasload vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
virect irect rectload 0
vrectload rectload 0 0.6
vitie itie tieload 0
xtieload tieload tieload vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtiebpqload itie_bpq itie_bpq vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
dc vrectload 0.3 1.2 0.05
let current = i(virect)*1e9
let irect_low_na = current[0]
let irect_mid_na = current[6]
let irect_high_na = current[18]
let irect_min_na = vecmin(current)
let irect_max_na = vecmax(current)
let irect_spread_pct = 100*(irect_max_na - irect_min_na)/irect_mid_na
echo "irect_low_na = $&irect_low_na"
echo "irect_mid_na = $&irect_mid_na"
echo "irect_high_na = $&irect_high_na"
echo "irect_spread_pct = $&irect_spread_pct"
.endc
.end
