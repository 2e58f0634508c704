* Bias-line references of the filter core, all copies of the one code-scaled current
.subckt core_lines ibn vbp vbpc vbnc vref vdd vss

* VBN LINE
* ibn is the vbn line. Every core current is a copy of it, so the follower bandwidth tracks f0.
* The vbn and vbp units are 12/15 wide rather than longer, because L = 30 lies outside the
* model bins. A reference error moves the class-A source of both followers together, and with
* 6/15 units it took the worst of ten tt seeds to -31.9 dB THD. Each vbn unit is two 6/15 halves,
* so that every copy on the line is drawn common-centroid with the diode at the same area. A half
* needs 1.1 mV more gate voltage than a whole 12/15 unit at tt, so every copy in the core is halved
* alike.
xibn1 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of the vbn line, two 6/15 halves
xibn2 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VBP REFERENCE
* The diode pair sits under the follower's cascode, and its nfet leg under a vbnc cascode,
* so both see the drain voltages of the devices they set. Uncascoded, the two drain effects
* left the follower source 1% to 5% above its sink, depending on the corner.
xlegp1 legp ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlegp2 legp ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlegpc1 vbp vbnc legp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two turnaround cascodes at twice the current
xlegpc2 vbp vbnc legp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascp vbp vbpc srcp vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; copy of the follower cascode
xdiodep1 srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; two vbp units of I_B/2
xdiodep2 srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* VBPC REFERENCE
* The cascode line sits one weak diode below vdd. W/L of 0.1 against the cascode's 3 leaves the
* follower source about 0.15 V of drain-source voltage.
xlegc1 legc ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlegc2 legc ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlegcc1 vbpc vbnc legc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlegcc2 vbpc vbnc legc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodec vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBNC REFERENCE
* The foot of the stack copies the follower's aux-amp device at its current density, so the
* sources of the vbnc cascodes sit at the f-node level. Every cascoded nfet copy then sees
* the drain voltage of the class-A sinks, and the remaining drain effect cancels.
* The stack is fed from its own plain turnaround off ibn. Fed from vbp through a vbpc
* cascode, it formed a loop with the cascoded vbp and vbpc legs that stayed off after a
* supply ramp at ff_hot.
xlegn1 vbps ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlegn2 vbps ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiodes1 vbps vbps vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; two vbp units of I_B/2
xdiodes2 vbps vbps vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn1 vbnc vbps vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn2 vbnc vbps vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstackc1 vbnc vbnc stack vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstackc2 vbnc vbnc stack vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack1 stack stack vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four aux-amp devices at I_B
xstack2 stack stack vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack3 stack stack vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack4 stack stack vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VREF LOAD
* The pair tails swing with z and pull on vref through the gate capacitance of the inn
* devices. Sinking 2 I_B from vref sets the DAC's follower impedance low enough (about 3 MOhm
* at code 4) and scales it with code, so the error stays the same share at every f0.
xvrefsink1 vref ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvrefsink2 vref ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvrefsink3 vref ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvrefsink4 vref ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends core_lines
