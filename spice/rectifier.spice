.subckt rectifier in env sense_pos sense_neg a g ibias ibn vdd vss

* BIAS REFERENCES
* Every class-A, aux and divider current is a copy of this one unit geometry, because the
* source/sink imbalance reaches the rectifier as an input offset.
xbias_n xbias_n_inner ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 120 um2 unit for class-A matching
xbias_n_cascode ibias ibias xbias_n_inner vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 60x the main device
xbias_leg xbias_leg_inner ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit into the pfet reference
xbias_leg_cascode bias_p ibias xbias_leg_inner vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 60x the main device
xbias_p xbias_p_inner bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbias_p_cascode bias_p bias_p xbias_p_inner vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8x the main device
* Each unit sits under a cascode sixty times stronger on its own gate, so every main device sees
* the same Vds of about 70 mV. Without it the class-A offset was 6% at tt.
* Series stacks of these units do not divide by exactly two (13% off at tt and worse at the corners),
* so the class-A chain uses parallel units only.

* CODE-SCALED EXCESS
* Above code 5 the class-A legs also carry three times the excess of code x Iu/5 over the fixed
* unit Iu, so the sink keeps about three times the band-pass full scale at every code. The aux amp
* stays on the fixed leg, because its larger current lifted in by 70 mV at code 31 and left the
* common-gate device no drain voltage at the negative peaks at ff, 1.62 V and 70 C. ibn is the
* core's vbn line, where one 12/15 unit carries about code x Iu (3% more at tt, because the line's
* diode is two 6/15 halves). A series stack of units carries about
* 20% more than its ratio, so six units give about code x Iu/5 and the knee lies near code 5, above
* the code-4 operating point at every corner.
xcode_stack1 excess_p ibn code_stack1 vss sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six vbn units in series
xcode_stack2 code_stack1 ibn code_stack2 vss sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcode_stack3 code_stack2 ibn code_stack3 vss sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcode_stack4 code_stack3 ibn code_stack4 vss sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcode_stack5 code_stack4 ibn code_stack5 vss sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcode_stack6 code_stack5 ibn vss vss sky130_fd_pr__nfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xknee_feed knee_feed_inner bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the fixed unit Iu against the code part
xknee_feed_cascode excess_p bias_p knee_feed_inner vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the source cascodes
* The pfet groups share one cascode four times the group. A short pfet has a lower threshold than
* the 15 um units, so this keeps every main device near 160 mV at each corner with a small drain.
xexcess_p1 excess_p_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units take the excess
xexcess_p2 excess_p_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xexcess_p3 excess_p_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xexcess_p4 excess_p_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xexcess_p_cascode excess_p excess_p excess_p_inner vdd sky130_fd_pr__pfet_01v8 w=4.27 l=0.5 ad=1.238 as=1.238 pd=9.12 ps=9.12 $ 4x the group
xexcess_leg1 excess_leg_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units into the nfet side
xexcess_leg2 excess_leg_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xexcess_leg3 excess_leg_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xexcess_leg4 excess_leg_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xexcess_leg_cascode excess_n excess_p excess_leg_inner vdd sky130_fd_pr__pfet_01v8 w=4.27 l=0.5 ad=1.238 as=1.238 pd=9.12 ps=9.12 $ 4x the group
* The nfet side is not cascoded. A short nfet has a higher threshold than the long units, so a
* cascode would need sixty times the group to keep its main devices saturated, and its drain on in
* would cost more than the copies' own. The diode and its copies see 0.3 to 0.5 V, where a long
* unit moves by well under 1%.
xexcess_n1 excess_n excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four half units, the nfet diode of the excess
xexcess_n2 excess_n excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xexcess_n3 excess_n excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xexcess_n4 excess_n excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT FOLLOWER
* in is held by the regulated loop, so the dead-zone jump of the class-AB stage lands on fol.
* The loop is closed outside the cell (a to g), so that a testbench can break it.
xfollow fol g in vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common gate, gm near 95 nS at 3.4 nA
* The aux input device sets the level of in. Its gate is most of the capacitance on in, which
* sets the loop's second pole, so it is narrow and short rather than long.
xaux1 a in aux1 vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aux amp, two in series
xaux2 aux1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit
xaux_load1 aux_inner bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series, about ibias/2
xaux_load2 a bias_p aux_inner vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series unit
xcomp a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, dominant pole of the loop
xsink1 xsink1_inner ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three units, 3.4 nA against 2 nA peaks
xsink1_cascode in ibias xsink1_inner vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 60x the main device
xsink2 xsink2_inner ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xsink2_cascode in ibias xsink2_inner vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 60x the main device
xsink3 xsink3_inner ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xsink3_cascode in ibias xsink3_inner vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 60x the main device
xsink_excess1 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twelve half units, three times the excess
xsink_excess2 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess3 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess4 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess5 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess6 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess7 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess8 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess9 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess10 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess11 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_excess12 in excess_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource1 xsource1_inner bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three units matching the sink
xsource1_cascode fol bias_p xsource1_inner vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8x the main device
xsource2 xsource2_inner bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xsource2_cascode fol bias_p xsource2_inner vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8x the main device
xsource3 xsource3_inner bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xsource3_cascode fol bias_p xsource3_inner vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8x the main device
xsource_excess1 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twelve units matching the excess sink
xsource_excess2 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess3 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess4 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess5 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess6 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess7 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess8 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess9 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess10 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess11 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess12 source_excess_inner excess_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_excess_cascode fol excess_p source_excess_inner vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.5 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 4x the group

* BIAS DIVIDER
* Ratios use repeated unit devices because narrow and short devices carry a different
* current per square at each corner.
xdivide1 feed ibias divide1 vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight big units in series for ibias/8
xdivide2 divide1 ibias divide2 vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series unit
xdivide3 divide2 ibias divide3 vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series unit
xdivide4 divide3 ibias divide4 vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series unit
xdivide5 divide4 ibias divide5 vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series unit
xdivide6 divide5 ibias divide6 vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series unit
xdivide7 divide6 ibias divide7 vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series unit
xdivide8 divide7 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series unit
xfeed_diode feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xfeed1 gate_n feed feed1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nine in series, about ibias/48 against the big-unit divider
xfeed2 feed1 feed feed2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xfeed3 feed2 feed feed3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xfeed4 feed3 feed feed4 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xfeed5 feed4 feed feed5 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xfeed6 feed5 feed feed6 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xfeed7 feed6 feed feed7 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xfeed8 feed7 feed feed8 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
xfeed9 feed8 feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit

* REPLICA STACK
* Eight units a side, so each class-AB device idles at about ibias/384. The sense devices beside
* them idle at the same current, and the pair together carries the quiescent current of one unit before.
xreplica_n1 gate_n gate_n mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight in parallel against one xcg_n
xreplica_n2 gate_n gate_n mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_n3 gate_n gate_n mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_n4 gate_n gate_n mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_n5 gate_n gate_n mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_n6 gate_n gate_n mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_n7 gate_n gate_n mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_n8 gate_n gate_n mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_p1 vss vss mid vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight in parallel against one xcg_p
xreplica_p2 vss vss mid vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_p3 vss vss mid vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_p4 vss vss mid vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_p5 vss vss mid vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_p6 vss vss mid vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_p7 vss vss mid vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit
xreplica_p8 vss vss mid vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel unit

* CLASS-AB INPUT
* Capacitance on fol costs envelope at 8 kHz, because the crossover slews it by about 0.3 V with no
* device conducting. The input devices are therefore single units with their bulks on the rails.
xcg_n neg gate_n fol vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, Iq near ibias/384
xcg_p pos vss fol vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, Iq near ibias/384

* SENSE
* A unit beside each input device takes half of each half-wave, so the servo sees the signed current
* at fol through mirrors of its own. Small mirrors keep their pole above 1 kHz at the null, where each
* side carries only the quiescent current.
xsense_n sense_n_diode gate_n fol vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as xcg_n
xsense_p sense_p_diode vss fol vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as xcg_p
xsense_n_diode sense_n_diode sense_n_diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_n_copy sense_neg sense_n_diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p_diode sense_p_diode sense_p_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p_copy sense_pos sense_p_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRRORS
* Every mirror side is a main device under a cascode sixteen times stronger on the same gate, so both
* main devices see the same small Vds. Plain mirrors gain 8% a stage from the Vds difference at every L.
* Each half has two output sides, which restores the half of the signal that the sense units take.
* The devices are 4/2 rather than 8/8. Each mirror node settles in C nU / I, which at a 0.1 nA tone
* with the larger devices and three sides on a node was over 1 ms.
* negative half
xneg_in_main neg_in_inner neg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/2 for 5% matching
xneg_in_cascode neg neg neg_in_inner vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16x the main device
xneg_out_main neg_out_inner neg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/2 for 5% matching
xneg_out_cascode env neg neg_out_inner vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16x the main device
xneg_out2_main neg_out2_inner neg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second output side
xneg_out2_cascode env neg neg_out2_inner vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16x the main device
* positive half
* The nfet mirror is 1/8, because at ff_hot a 4/2 nfet carries the quiescent current with its
* diode at 14 mV, where its outputs, at full drain voltage, carried 2.8 times as much.
xpos_in_main pos_in_inner pos vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 keeps the diode 70 mV up at ff_hot
xpos_in_cascode pos pos pos_in_inner vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64x the main device
xpos_out_main pos_out_inner pos vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 keeps the diode 70 mV up at ff_hot
xpos_out_cascode turn pos pos_out_inner vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64x the main device
xpos_out2_main pos_out2_inner pos vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 keeps the diode 70 mV up at ff_hot
xpos_out2_cascode turn pos pos_out2_inner vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64x the main device
xturn_in_main turn_in_inner turn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/2 for 5% matching
xturn_in_cascode turn turn turn_in_inner vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16x the main device
xturn_out_main turn_out_inner turn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/2 for 5% matching
xturn_out_cascode env turn turn_out_inner vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16x the main device

.ends rectifier
