* Current follower tracking: alpha = i(z)/i(in) with the f1 load at code 4
.include $ROOT/spice/cf.spice
.include $ROOT/spice/core_lines.spice
.include $ROOT/bench/reference.spice

.param code=4
.option gmin=1e-15

* SUPPLIES AND BIAS LINES
vdd vdd 0 {vdd}
vref vref 0 0.65
bibn vdd ibn i={code*iref0/4*(temper+273.15)/300.15}
xlines ibn vbp vbpc vbnc vref vdd 0 core_lines

* SOURCE ON F
bvcm vdd vcmr i={code*iref0/16*(temper+273.15)/300.15}
xvcm vcmr vcmr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
evcm vcm 0 vcmr 0 1
iin 0 f dc 0 ac 1
cin f 0 1p
rin f vcm 100meg

* FOLLOWER, z into vref through an ammeter
xcf f z loop loop ibn vbp vbpc vdd 0 cf
vz_sense vref z 0

.control
op
ac dec 50 100 100k
let alpha = -i(vz_sense)
let alpha_mag = mag(alpha)
let alpha_deg = 180/pi*cph(alpha)
meas ac alpha_1k find alpha_mag at=1k
meas ac alpha_4k find alpha_mag at=4k
meas ac alpha_1k_deg find alpha_deg at=1k
meas ac alpha_4k_deg find alpha_deg at=4k
meas ac alpha_peak max alpha_mag from=100 to=100k
.endc
.end
