* Two-CFTA current-mode band-pass biquad with the grounded Q conductance
.subckt biquad_core in bp lp bpq ibn vref vdd vss

* BIAS LINES
xlines ibn vbp vbpc vbnc vref vdd vss core_lines

* FILTER
xcfta1 in z1 f2 bpq vref ibn vbp vbpc vbnc vdd vss cfta
xcfta2 f2 z2 lp in vref ibn vbp vbpc vbnc vdd vss cfta
xgmq z1 vref bp z1 vbp vbnc vbpc vdd vss gm_q

* PHASE LEAD
* The mirror poles of OTA1 and OTA2 lag about 3 degrees each at f0, which lifts Q by a
* quarter. A capacitor from z1 to f2 adds a lead of Cff/C1 at f0 at every code, cancelling it.
* It is sized on the extracted core, whose wiring on the mirror nodes adds lag that the
* schematic lacks (Q 2.39 at code 31 at ff_hot with 1.41 pF, 2.34 with 1.52 pF).
xclead z1 f2 sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; 1.52 pF

* INTEGRATING CAPACITORS
* Six 30 x 27.5 um units make 10.0 pF at nominal.
xc1a z1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc1b z1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc1c z1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc1d z1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc1e z1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc1f z1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc2a z2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc2b z2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc2c z2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc2d z2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc2e z2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xc2f z2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
.ends biquad_core
