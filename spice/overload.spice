* Overload flag: asserts hold for the servo while the core's first follower has run out
.subckt overload in ibias hold vdd vss

* REFERENCE
* The nfets on ibias are a sixth of a vbn unit wide (0.12 to 0.15 of its current over the
* corners), because series stacks of whole units doubled the capacitance on ibias and slowed the
* channel's start-up. Every pfet below is a copy of ref.
xref ref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.14 I_B
xrefdiode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DETECTOR
* The replica has the gate voltage of CF1's aux input device (4/4 at about 0.3 I_B) at a quarter
* of its W/L, so it carries about 0.06 I_B while f1 is regulated. Its load is about five times
* that, so det falls once f1 has risen nU_T ln 5 (55 to 70 mV), which happens only after CF1's
* common-gate device has turned off. A higher trip came a period later at ff_hot, after the
* servo had followed the burst's onset. The small gate adds about 10 fF to f1.
xreplica det in vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetload1 det ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two copies, 0.27 I_B
xdetload2 det ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TIMER
* Each trip charges the timer to vdd within microseconds, and 0.14 I_B discharges it, so that
* expired rises about 5 ms/code after the last trip.
xtrip timer det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ 0.6 pF
xdrain timer ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense expired timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near 0.35 V
xexpiredload expired ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* QUARTER-PERIOD DELAY
* CF1 runs out at the top of the integrator's ripple, which is about 12% of the band-pass
* current in the servo's output. Holding int there left the servo 450 pA off its null at code 4,
* so the hold starts a quarter period later, when the ripple crosses its mean. 0.14 I_B charges
* delayed to the next threshold in about 1 ms/code, and 0.3 I_B discharges it in about 2 ms/code.
xdelayswitchp delayed expired delayfeed vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelaysource delayfeed ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelayswitchn delayed expired delaysink vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelaysink delaysink ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdelay delayed vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 $ 0.46 pF

* OUTPUT
* Two current-limited inverters square the ramp, so that hold swings rail to rail. Every path
* from vdd to vss holds a code-scaled device, so the block draws nothing at code 0.
xdelayed clear delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearload clear ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive hold clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease hold ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cwire_ref ref vss 3f $ estimated wire
cwire_det det vss 2f $ estimated wire
cwire_timer timer vss 3f $ estimated wire
cwire_expired expired vss 2f $ estimated wire
cwire_delayed delayed vss 2f $ estimated wire
cwire_clear clear vss 2f $ estimated wire
cwire_hold hold vss 2f $ estimated wire
.ends overload
