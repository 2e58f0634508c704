* Current follower: regulated common-gate NMOS from f to z
.subckt cf f z a g vbn vbp vbpc vdd vss

* COMMON-GATE DEVICE
xcg z g f vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* AUX AMP
* The aux input device is copied by the vcm replica in bias_dac, so its size stays fixed.
xaux a f vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xauxload1 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; I_B/4 from the pair, set by simulation (narrow devices do not scale with W)
xauxload2 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp a vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF, loop unity gain near 9 kHz at code 4

* CLASS-A SINK AT F
xsink1 f vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one vbn unit as two halves, common-centroid with the line's diode
xsink2 f vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CASCODED CLASS-A SOURCE AT Z
xsource1 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; two vbp units, 360 um²
xsource2 src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcasc z vbpc src vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cf
