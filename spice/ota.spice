* PMOS-input transconductor with mirrored outputs, x+ = +gm (inp - inn)
.subckt ota inp inn xp xn vbp vbnc vdd vss

* TAIL
xtail1 cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; two vbp units of I_B/2
xtail2 cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* INPUT PAIR
* Each side is two gm_q pair devices, so both transconductors run at the same current density.
* L = 1 keeps the subthreshold slope nearly constant from code 1 to 31 (longer pfets drift by 25%).
* W = 80 keeps the pair deeper in weak inversion at code 16. At W = 40, f0(16)/f0(2) read
* 6.99 at ss_cold.
xinp1 d1 inp cs cs sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 2 x 80 um² a side, σ(Vos) 0.6 mV
xinp2 d1 inp cs cs sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xinn1 d2 inn cs cs sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xinn2 d2 inn cs cs sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* DIODE LOADS
xload1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 32 um², σ 0.8 mV
xload2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TURNAROUND BRANCHES
* The cascodes hold the turnaround drains near the diode level. Left at the pfet diode level
* (about 1 V), drain-induced current gave the x outputs a systematic offset of -2.4 mV.
xturn1 t1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturn2 t2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturnc1 p1 vbnc t1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; density of the vbnc stack
xturnc2 p2 vbnc t2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 32 um², σ 1.5 mV
xdiode2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUTS
xsourcep xp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp xp d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsourcen xn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn xn d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota
