* Current follower tracking: alpha = i(z)/i(in) with the f1 load at code 4
.include $ROOT/spice/cf.spice

.param code=4
.param iunit=1.125n
.option gmin=1e-15

* SUPPLIES AND BIAS LINES (copy of the core references)
vdd vdd 0 {vdd}
vref vref 0 0.65
iibn vdd ibn {code*iunit}
xibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlegp legp ibn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlegpc1 vbp vbnc legp 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlegpc2 vbp vbnc legp 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascp vbp vbpc srcp vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiodep1 srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiodep2 srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlegc legc ibn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlegcc1 vbpc vbnc legc 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlegcc2 vbpc vbnc legc 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodec vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcn1 srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn2 srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcascn vbnc vbpc srcn vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstackc1 vbnc vbnc stack 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstackc2 vbnc vbnc stack 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack1 stack stack 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack2 stack stack 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack3 stack stack 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack4 stack stack 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SOURCE ON F
ivcm vdd vcmr {code*iunit/4}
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
