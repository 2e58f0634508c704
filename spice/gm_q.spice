* Q transconductor: the ota at half the tail current, x+ = +gm (inp - inn)
.subckt gm_q inp inn xp xn vbp vbnc vbpc vdd vss

* TAIL
* One vbp unit against two in each ota sets Q = 2.
* A series stack of two units gave 0.6 of the ota tail, not 0.5, so units are only paralleled.
xtail cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 180 um²

* INPUT PAIR
xinp d1 inp cs cs sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 80 um², σ(Vos) 0.9 mV
xinn d2 inn cs cs sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* DIODE LOADS
xload1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 32 um², σ 0.8 mV
xload2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TURNAROUND BRANCHES
xturn1 t1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturn2 t2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturnc1 p1 vbnc t1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same cascode as the ota
xturnc2 p2 vbnc t2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUTS
* x- lands on z1, where its output conductance adds to G1 and its DC error is an offset of
* the loop. Its sink is cascoded like the turnarounds. Both x+ devices are cascoded too,
* because the rectifier input jumps by about 0.3 V at each zero crossing and an uncascoded
* output lost tens of pA to it (THD -29.6 dB at tt).
xsourcep sp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsourcecp xp vbpc sp vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; follower cascode size
xsinkp snp d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkcp xp vbnc snp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same cascode as the ota
xsourcen xn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn sn d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkcn xn vbnc sn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gm_q
