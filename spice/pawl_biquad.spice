* pawl_biquad channel: filter core, bias DAC, envelope rectifier, offset servo with its overload hold, and spare-output ties

.include biquad_core.spice
.include core_lines.spice
.include cfta.spice
.include cf.spice
.include ota.spice
.include gm_q.spice
.include bias_dac.spice
.include rectifier.spice
.include servo.spice
.include overload.spice

* The band-pass net is split into bp and bp_rect so that a testbench can read the current
* into the rectifier through an ammeter, the servo's output has a pin of its own so that a
* testbench can break the servo loop, and so has each side of the rectifier's follower loop.
* pawl_biquad joins them.
.subckt pawl_channel in vcm env iref code0 code1 code2 code3 code4 lp bpq bp bp_rect servo rect_a rect_g vdd vss
xcore in bp lp bpq ibias vref vdd vss biquad_core
xdac iref code0 code1 code2 code3 code4 ibias vcm vref lp bpq irect park vdd vss bias_dac
xrect bp_rect env sense_pos sense_neg rect_a rect_g irect ibias vdd vss rectifier
xservo sense_pos sense_neg servo ibias irect vref park hold vdd vss servo
xflag in ibias hold vdd vss overload

* SPARE OUTPUT TIES
* 3 nA class-A leg from the DAC into each diode, so a spare output never floats
xtie_lp lp lp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtie_bpq bpq bpq vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PARK
* At code 0 env is pulled to vss, so the accelerator's mirror reads nothing. Left open, the
* junctions and gate-induced drain leakage of the rectifier's output cascodes, whose gates float
* to vdd, gave 14 pA at ff_hot. The devices are long because env sits below 0.2 V, where
* stacking gains little, and L = 1 um took 0.67 pA from env at ff_hot while running.
xparkenv0 env park parkenv vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkenv1 parkenv park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
* estimated routing between the blocks
cwire_bp bp vss 20f
cwire_bp_rect bp_rect vss 5f
cwire_ibias ibias vss 20f
cwire_vref vref vss 20f
cwire_vcm vcm vss 10f
cwire_irect irect vss 10f
cwire_park park vss 10f
cwire_servo servo vss 10f
cwire_sense_pos sense_pos vss 5f
cwire_sense_neg sense_neg vss 5f
cwire_lp lp vss 10f
cwire_bpq bpq vss 10f
cwire_in in vss 5f $ the core's in pin to the overload flag
cwire_hold hold vss 10f
.ends

.subckt pawl_biquad in vcm env iref code0 code1 code2 code3 code4 lp bpq vdd vss
xchannel in vcm env iref code0 code1 code2 code3 code4 lp bpq bp bp bp rect_loop rect_loop vdd vss pawl_channel
.ends
