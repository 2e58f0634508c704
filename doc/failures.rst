Design failures
===============

Each failure met while designing the channel, with its cause and the fix. Figures come from the
block benches in bench/blocks and the channel benches, run with signoff sim at the corner named
(the earliest through a header script of the project's own, since removed).

Rectifier
---------

- The two half-waves differed by 8% and each mirror stage gained about 8%. The models give a
  drain-voltage dependent current at these levels that does not shrink with L (seen at L = 8,
  16 and 20 um). Every mirror side is now a main device under a self-cascode on the same gate,
  which brought the half-wave mismatch to about 1.5% at tt.
- Idle and mirror readings carried several pA of false leakage. ngspice's default gmin of 1 pS
  sits across every reverse-biased junction, which is comparable to the pA node currents here.
  All benches now run with gmin = 1e-15 S. At tt the idle envelope read 20.8 pA with the default
  and 16.4 pA with the lower gmin.
- The envelope at 8 kHz was 0.46 of 2/π of the peak. A pfet well tied to the input put about
  100 fF of gate-to-bulk capacitance on it. The input pfet's bulk moved to vdd (ratio 0.77).
- The 8 kHz ratio then stopped at 0.77 because five-unit series stacks at the input added
  internal-node capacitance. Single-unit input devices, with the ratio moved into the bias
  divider, give 0.94 to 0.96.
- Silence read 31.5 pA at ff_hot, above the 30 pA that channel_rejection leaves. The quiescent
  current was too high. The feed mirror now divides by 6 instead of 4 (23 pA at ff_hot).
- The quiescent current came out 2 to 10 times off target when ratios were set by W/L between
  unlike geometries, because current per square differs between narrow, wide, short and long
  devices, and differently at each corner. Every ratio is now made of repeated identical units.

- The follower front end's common-gate device had no drain-source voltage at ss_cold when a
  diode in the aux amp's source lifted the input by 0.26 to 0.35 V. The aux amp is now a long,
  narrow series device, which lifts the input to 0.42 to 0.52 V.
- Its class-A source and sink were 6% apart (idle envelope 0.19 to 0.47 nA), because series
  stacks of units do not halve exactly and plain mirrors shift with drain voltage. Parallel
  units only, each under a self-cascode, bring the nominal idle to 15 to 30 pA.
- An nfet of W = 0.42 and L = 20 um has no valid model at ss. Four W = 1, L = 20 um in series.

Filter core
-----------

- The gm_q tail built as two units in series gave 0.6 of the OTA tail, not 0.5. Tails are now
  parallel units only (gm ratio 1.96 at tt).
- The loop bench read T = -1 at every frequency because its voltage- and current-injection
  copies shared bias lines, which carried the 1 A injection across. Each copy has its own lines.
- A pfet of W = 1 and L = 20 um stops ngspice at ss (model bin with a negative Pclm). W = 2 um.
- The aux load of W = 3 and L = 15 um gave 1.8 nA instead of 1.125 nA (narrow-width effect),
  so the loop's unity gain was 14.7 kHz with 51 degrees. W = 2, L = 20 um with a larger
  compensation capacitor.
- The mirror poles of OTA1 and OTA2 lag about 3 degrees each at f0 and lifted Q by a quarter.
  The large devices that matching asks for keep the mirror nodes at 20 to 30 f0, not 100 f0. A
  lead capacitor from z1 to f2 cancels the lag at every code.
- The pfet's slope factor drifts with current at L ≥ 2 um, which gave f0(16)/f0(2) of about
  6.4. The pairs are L = 1 um. At W = 40 um the ratio still read 6.99 at ss_cold, so the pairs
  are W = 80 um now (7.18), and the lead capacitor grew from 1.16 to 1.41 pF to hold Q.
- The OTA had a systematic offset of -2.4 mV. The turnaround nfets had their drains at about
  1 V against 0.37 V on their diodes. They are cascoded from a vbnc line.
- The followers' class-A source and sink differed by 1 to 5% depending on the corner, because
  the vbp diode and its leg sat at other drain voltages than the follower's devices. The
  references are now cascoded like the devices they set, and the foot of the vbnc stack copies
  the aux-amp device, so all cascoded copies sit at the f-node level.
- Mismatch of the shared references moved both followers' sources together (THD -31.9 dB at
  the worst seed of the core bench). The vbn and vbp units doubled in area to 12/15.
- At ff_hot the supply ramp left the core off (z1 and z2 stayed near 0 V, start-up 31.6 ms).
  vbnc was fed from vbp through a vbpc cascode while the vbp and vbpc legs were cascoded from
  vbnc, so the all-off state was stable. The vbnc stack now has its own plain turnaround
  off ibn (+1 I_B), and the channel settles in 9 to 14 ms.
- On the redrawn core, whose extraction no longer counts metal4 over the plates, q_code31 read
  2.388 at ff_hot against 2.4. The old artefact had lifted the lead capacitor's share of C1 as
  well (1.41 pF plus 4% and 63 fF of z1 to f2 wiring, over 10.55 pF), while the wiring on the
  OTA mirror nodes, which the schematic lacks, still adds lag. The lead capacitor is 1.52 pF
  now (27.5 um square), and q_code31 reads 2.338 there (signoff sim codes at ff_hot).

Channel
-------

- The channel read Q = 2.35 at tt where the core bench, with an ideal vref, read 2.05. The
  pair tails swing with z and pull vref through the inn devices' gate capacitance, and the
  DAC's vref follower ran at 0.6 nA (about 56 MOhm), so vref carried 4.8% of the z swing. The
  core now sinks 2 I_B from vref and the DAC's follower is 14 times wider to keep its level.
  The follower's impedance scales with code, so the fix holds at every f0 (Q 2.12 at tt).
- THD of the band-pass current into the rectifier read -29.8 dB at tt and -27.8 dB at ff_hot,
  with HD3 and HD5 about equal, the signature of a crossover. The class-AB rectifier's input
  jumped about 0.3 V at each zero crossing, and the charge of the bp net's capacitance was taken
  from the current (the core alone read -36 dB with 0 fF on bp and -28 dB with 60 fF).
  Cascoding gm_q's x+ outputs did not change it. A regulated class-AB stage whose amplifier
  drove the output gates oscillated, and with Miller compensation it was too slow to cross the
  dead zone. The fix is a regulated current follower in front of the class-AB stage, like the
  filter's own followers, so the jump happens on an internal node of a few fF while the input
  moves 1.4 mV peak to peak. The channel now reads -36.8 dB at tt and -34.1 dB at the worst
  mismatch seed.

Layout
------

Figures come from layout/biquad_core.tcl and layout/rectifier.tcl built by make layout, Magic's
full DRC rules, the kit's KLayout deck, and the extraction that signoff writes for each cell.

- The first drawing came out at twice its size, with hundreds of DRC errors between the drawn
  wiring and the kit's devices. Magic reads bare box coordinates in lambda (10 nm), while it
  reports them in its internal unit (5 nm). The scripts set snap internal before drawing.
- A second run in the same folder loaded the cell saved by the first, whose device cells were
  not saved with it. make layout starts Magic in an empty folder for each cell.
- Metal2 spacing errors (met2.2) at every short riser. A via1 pad of 0.32 um and a via2 pad of
  0.37 um a fraction of a micron apart left notches. Risers are drawn as wide as the via2 pad.
- Magic refuses a via4 over a MIM capacitor's contact. A metal4 tab carries each upper plate
  out beside the plate.
- Pfets more than 15 um from an n-tap (LU.3) in the long rows of 12/15 units, whose wells had
  a tap at one end only. Every n-well has taps on three sides.
- The metal5 straps ran across the capacitor units and coupled z1 and z2 by 84 fF. The
  redrawn core has no metal5. Its metal4 straps run in the lanes between the unit rows and
  alternate between z1 and z2, so no strap passes the other net's units (z1 to z2 0.6 fF).
- The OTA mirror nodes (d1, d2, p1, p2) carried 35 to 70 fF, because every net on two rows
  was taken to a trunk beside the rows. The core's Q read 2.13 at tt against 2.03 with those
  loads removed. In the redrawn core each OTA is one tile with its mirror nodes inside it (d1
  and d2 42 to 44 fF, most of it inside the pair, p1 and p2 14 to 17 fF, t1 and t2 about 4 fF).
- Magic counts the metal4 over each MIM capacitor's plate as overlap capacitance to the metal3
  below, although the capacitor's own top plate lies between them. With the kit generator's
  full contact this added about 0.4 pF to each of C1 and C2 and about 4% to the lead and
  compensation capacitors, and the first drawn core read f0 = 947 Hz at tt against 1001 Hz on
  its schematic. Each plate now carries metal4 only over a contact strip of 3% of its width
  (5% on the lead and compensation capacitors). A rebuild with 10% moved z1 by 28.6 fF for
  336 um² more strip, 85 aF/um², so the extraction still counts about 12.5 fF on each of z1
  and z2, 2.9 fF across the lead capacitor and 0.8 fF on each follower loop node.
- The first script computed its layout (a row placer, one metal3 track per net ordered by the
  mean height of its terminals, left-edge packing of the trunks, a search for a free riser),
  so no wire was written down. Both cells are now drawn by scripts that place each device and
  each track at a written coordinate.
- Via2 and via3 pads (0.33 and 0.38 um) stood out of 0.3 um metal3 tracks, and two pads close
  together left notches under 0.3 um (met3.2). Core tracks are 0.4 um wide at a 0.7 um pitch.
- Where two guard rings only touched, one ring's column ended on the other's side, with li,
  metal1 and contacts too close (li.3, met1.2, mcon.2). Blocks drawn in one cell share a ring
  side.
- Where the OTA tile's ring overlapped a ring drawn in the top cell, the two cells' contacts
  did not merge and gave hundreds of spacing errors (licon.2, ct.2). The tile's ring stands
  0.3 um off and metal1 bridges join the two. Without the bridges LVS rejected the OTA band's
  vss, which then reached the rest only through the substrate.
- The two OTA tiles ring to ring put their vss ring vias 0.41 um apart (met1.2, met2.2), and
  their vdd wells 1.21 um apart (nwell.2a). The second tile sits 0.41 um further left so that
  both share one ring side, and one well edge is trimmed to 1.29 um.
- A MIM plate must stay 1.34 um from unrelated metal3 and a lower plate 1.2 um from other
  metal3 (capm.11, capm.2b_a). The loop vias beside the compensation capacitors and the vss
  plate over the lead capacitor were too close and were moved out.
- A via3 dropped on the lead capacitor's lower-plate strip merged with the kit cell's own via3
  array into an oversize cut (via3.1_b). The f2 link overlaps that strip in metal4 only.
- In the rectifier 30 nfet strips lay more than 15 um from a p-tap (LU.2), because the guard
  ring alone leaves the middle rows too far away. Two vss tap strips cross the cell, and they
  run the full width so that they merge with the ring (stopped at its inner edge, they left li
  and metal1 gaps of about 0.1 um, li.3 and met1.2).
- Via stacks that only pass through metal3 on their way to metal4 fell under metal3's minimum
  area. The rectifier's stacks carry a 0.5 um metal3 pad.
- The rectifier's input in carried 45.7 fF, 17 fF of it to excess_n and 20 fF to vss, partly
  through lanes 0.8 um away. With those lanes 1.4 um away in carries 40.1 fF, and most of what
  remains lies inside the twelve excess sink units, whose drains run along their own gates.

Both cells match their schematics in LVS. Only the planted layout fault has made the core fail
since it was first drawn.

Servo
-----

- The range current reached the pfet side of the split at 0.4 of its design. The pfet diodes stood
  on a pfet lift of 0.65 V and took 0.8 V themselves, which left the nfet copies that feed them
  15 mV of drain voltage at tt. The pfet diodes now hang from vdd, and two matched nfet followers
  move both gates down by one V_GS.
- The pfet split then passed 0.09 of the negative half to int, against 0.17 of the positive half on
  the nfet side, so the servo would weigh the two halves of a tone unequally and move its null
  with the tone. Its diodes (W = 2, L = 20 um at 0.2 to 0.9 nA) had a slope factor near 2.2, the
  split devices at a few pA near 1.35. Diodes and split devices now share one geometry of
  W/L = 2, which stays in weak inversion at 1 nA, and the pfet side reads 0.20.
- With a 1.7 pF capacitor f_s read 86 Hz at code 4, below f0/10. The capacitor is 1.2 pF
  (116 Hz).
- At code 31 the envelope step from a 0.1 to a 0.2 nA tone read 8.9 pA against 63.7 pA. The first
  cut, without the servo, read 9.8 pA over an idle envelope of 79 pA. There were two causes:

  - The crossover node fol carried 42 fF, mostly the drains of the class-A source cascodes
    (W = 16 um). These and the cascode of the bias_p reference are W = 2 um now, and fol carries
    20 fF (step 19 pA).
  - The envelope's mirror nodes charge with the mean of a half-wave, about 16 pA at a 0.1 nA
    tone, and with three 8/8 sides on a node they took over 1 ms, longer than the bench's
    settling at code 31. The second output sides and the halved quiescent current had made them
    three times slower than before. The mirror devices are 4/2 now, and the offset bench settles
    for at least 2 ms (step 67.7 pA, against 67.5 pA after a 10 ms settling).

- With the 4/2 mirrors under 8/0.25 cascodes the envelope gained 9% (idle 13.9 pA, step 70.7 pA at
  code 4), because the short cascodes let the output voltage reach the main devices. The
  cascodes are 16/0.5 (idle 12.3 pA, step 64.7 pA).

Channel with the servo
----------------------

- At ff_hot the idle envelope read 27.4 pA at code 4 and 29.3 pA at code 31, against 25 pA. The
  positive half's nfet mirror (4/2) carried the 3 pA quiescent current with its diode at 14 mV, so
  the diode had almost no drain voltage while its outputs, at full drain voltage, carried 7.6 pA
  each. The mirror is 1/8 under a 4/0.5 cascode, which holds the diode at 73 mV, and the idle
  envelope reads 16.2 and 17.5 pA at ff_hot.
- The offset bench ran for over 18 CPU minutes at ff_hot and at some seeds. With KLU the transient
  took up to 40 Newton iterations a time point (14,561 for 383 points in 0.3 ms). The sparse
  solver of ngspice took 146 for 74 points. The bench runs without KLU.
- The offset bench spent most of its time reparsing. alterparam and reset read the netlist and
  the model cards again for each tone. Its three cases now share one transient with delayed
  tone sources, and thd and channel change their tone with alter (38 s instead of 99 s at tt,
  code 4).
- At fs and at ff with cap high the startup bench reported that the channel never settled. Every
  node had settled, but the servo current and the supply current alternated between two values on
  successive time points (+0.7 and -9.3 pA), the ringing of the trapezoidal rule. The startup
  bench integrates with Gear's method (17.0 ms at ss_cold, as before).

Whole code range
----------------

- At code 31 a 7.75 nA peak at f0 read -19.7 dB THD at tt. The rectifier's input follower ran on
  the fixed irect leg at every code, so its three-unit class-A sink (3.3 nA) ran out on every
  positive half-wave. Above code 5 the class-A legs now also carry three times the excess of a
  code-scaled current over the fixed unit, in the sink and in the source (-34.1 dB at tt).
- The first cut of that excess mirrored the whole vbn unit (code × Iu) into a four-unit pfet diode
  to take a quarter of it, which cost 4.4 nA at code 4 and 34 nA at code 31. Six vbn units in
  series now feed the excess node directly, against one pfet unit of the fixed leg.
- In the same cut every nfet group of the excess stood under one shared cascode eight times the
  group (L = 0.5 um). A short nfet has a higher threshold than the 15 um units, so the main
  devices sat at 21 mV, in the triode region, where the leg into the pfet side and the diode
  differed by 7% through the cascodes' drain voltages. The servo held -1.09 nA at code 31 to
  cancel it. A short pfet has the opposite shift, so the pfet groups keep a small shared cascode
  (160 mV on their main devices), and the nfet side is not cascoded. The residual is 0.33 nA at
  code 31 at tt, about a tenth of the servo's range.
- At the crossings with the MIM low, 0 C and 1.62 V (ss and ff), a 1 nA tone gave an envelope of
  0.80 and 0.84 nA and a rectifier ratio of 1.23 and 1.30. The rectifier's input follower
  oscillated near 20 kHz (bp, fol and the loop node a carried it, the core's nodes did not). Its
  loop bench in the channel read 21.9 degrees of phase margin at tt and 18.7 degrees at
  ff_1v62_0c, with unity gain at 18.6 and 19.4 kHz. bp carried 267 fF, of which about 175 fF was
  the gate of the aux amp's 80 µm² input device, and that set the loop's second pole. The old
  block bench drove the follower through 40 fF and showed 5% overshoot. The aux input is now two
  W = 1, L = 5 µm devices in series (10 µm²), bp carries 185 fF at code 4, and the margin is 64 to
  68 degrees at every corner and crossing and at codes 1, 4 and 31.
- The first loop bench of the rectifier held two copies of the channel for the double injection.
  At ff_1v62_0c their joint operating point failed every stepping method and fell back on a
  transient from 0 V, which left bp at 0.13 V with the follower off, and the .ac still printed a
  margin. The bench now holds one channel and runs two .ac analyses on its operating point, one
  for each injection, and it fails when bp or the follower's gate is off its working level.
- With the aux amp's current also following the code (half the excess), the crossings run read
  -29.6 dB at code 31 and 7.75 nA at ff, 1.62 V and 70 C. The larger aux current lifted in by
  70 mV at code 31, and with fol's quiescent level falling with the supply, fol came down to the
  level of in at the negative peaks, where the common-gate device had no drain voltage left. The
  aux amp stays on the fixed leg (-34.3 dB there, -33.6 dB at ss_cold), which also raises the
  follower's margin at code 31 to about 79 degrees. With the class-A scaled, the follower's input
  impedance at f0 is about the same at code 31 as at code 4, so the fixed aux current costs no
  THD at tt (-33.8 against -34.1 dB).
- After 20 periods of 3 nA at code 31 the envelope stayed above 25 pA for about 25 periods,
  because the servo weighs the two halves of a tone unequally (see the design review, V1). With
  the two followers that shift the pfet split's gates given their bulk on their source, a 3 nA
  tone moved the servo by 166 pA instead of 607 pA at code 31, but the idle envelope at ff_hot and
  code 31 read 24.8 pA against 18.8 pA and the 25 pA limit. The followers stay on vss, and the
  recovery at the upper codes is a limit of use.

Off state at code 0
-------------------

Figures come from the wake bench (code 4, then 0, then 4 again in one transient) and from
operating points at code 0, on the extracted core at the corner named.

- With the ties and irect opened at code 0, the envelope still read 14 pA at ff_hot. Of that,
  8.2 pA was gate-induced drain leakage of the two negative-half output cascodes, whose gate
  neg floats to vdd when the mirror carries nothing, 3.3 pA the junctions of the three output
  cascodes on env, and the rest the positive half's leakage copied by the turn mirror. None of
  it depends on the bias, so env is now pulled to vss at park by a stack of two nfets in the
  channel, and the parked envelope reads in the aA range. With L = 1 um the stack took 0.67 pA
  from env at ff_hot while running, because env sits below 0.2 V, where stacking gains little.
  At L = 8 um it takes 0.2 pA (idle envelope 16.0 against 16.2 pA at ff_hot, code 4).
- Pulling ibias to vss at park as well left the core's cascoded vbp and vbpc lines floating.
  vbp sank slowly, and the pair tails carried up to 0.16 nA each for about 100 ms at tt, so the
  supply settled later and higher. ibias is left to the leakage of the off bits, which keeps
  the lines at their pA diode voltages.
- The warm park read 3.17 nA at ff_hot after 30 ms, against 3 nA. The vref diodes, the vref
  follower's sink and the vcas chain alone took 2.5 nA (1.33, 0.79 and 0.37 nA), because the
  two series stacks carry about 20% more than their ratios. At park the vref diodes are now
  fed by one W = 2, L = 20 um pfet instead of their unit, and all three run at about a
  quarter (1.07 nA in all at ff_hot). vref falls by about nU_T ln 4, which offsets its rise
  when the core's 2 I_B sink stops, so int is held within 9 mV of its running level.
- A switch on the drain side of the vref unit, with its gate on the vcas line, held the DAC
  off after the supply ramp. The vref diodes and vcas start up through that unit, and vcas
  floats near vdd until they do. The switch now sits between vdd and the unit's source with
  its gate on park.
- The first park feed was a chain of eight units on iref. It added 10 pF to iref, and the
  DAC started 0.4 ms later after the supply ramp (start-up 14.1 ms at tt, 17.6 ms at
  ss_cold). The single long device adds about 0.3 pF, and start-up reads 13.7 and 17.1 ms.
- After a 30 ms park the wake read 7.0 ms at ff_hot, and 9.05 ms after 300 ms, because z1 and
  z2 of the parked core drift on pA currents for hundreds of ms. The bench parks for 300 ms.
  A 100 us step, which would have halved its time, read 8.9 ms at tt against 7.6 ms with
  20 us, because it misses the swing of bp that the servo integrates just after the wake.

Overload
--------

Figures from the overload and burst benches, 3 nA at code 4 unless noted.

- The first overload flag held the servo from the moment CF1 ran out, and the servo stayed at
  +453 pA, against +231 pA without the flag. CF1 runs out when the integrator is at the top of
  its ripple, which at these levels is about 12% of the band-pass current at the servo's output.
  The hold now starts a quarter period after the trip, when the ripple crosses its mean
  (+163 pA, of which +90 pA is the servo's own shift at the 1 nA step before).
- Cutting the gain current alone did not stop the integrator. The gain diodes then discharged
  through themselves over milliseconds, and the attenuators kept passing a falling share of the
  clipped wave. At code 1 the envelope read 0.376 nA at 10 nA against 0.401 nA at 3 nA. Both gain
  nodes are now cleared by switches while hold is asserted.
- The flag's dividers were series stacks of whole vbn units, fourteen gates on ibias, which
  slowed the DAC's line at power-up. The start-up time read 14.65 ms at tt and 18.08 ms at
  ss_cold against 13.67 and 17.04 ms. The nfets on ibias are a sixth of a unit wide now
  (13.71 ms at tt).
- The trapezoidal rule rang on the flag's timer while the trip device held it at vdd, and left it
  anywhere from 0.7 V below to 0.3 V above vdd when the device turned off, so the hold time
  varied by half. The overload and burst benches integrate with Gear's method.
- With the trip at nU_T ln 7 above f1's level, the flag tripped a period later at ff_hot, after
  the servo had followed the burst's onset by about 130 pA, and burst_recovery read 6.6 periods
  at code 4. The trip lies at nU_T ln 5 now (5.1 periods).
