Design review
=============

The plan of the channel was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases through it by hand, and the plan was corrected for every finding
below. A second reading of the plan and the specification added C1 and C2, and a second review
of the offset servo's plan added R10 to R13. Each row names the test or run that covers it. A run
planned for a later step says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - tt, code 4, 1 nA at f0. The input sine returned through vcm, a diode replica of about
       30 MOhm, so only 0.735 nA reached the input, vcm swung by tens of millivolts and the
       envelope fell below the channel_typ limit.
     - blocks channel_typ
     - The sine current and the 1 pF return to vss. Only the 100 MOhm returns to vcm.
     - channel bench (in_peak_na, vcm_ripple_mv), channel_typ, thd
   * - R2
     - thd_mismatch at tt. z2 is a pure integrator, so OTA1 supplies the class-A imbalance of
       follower 2 and gm_q runs off balance by Vos1 - Vosq + ΔI2/gm1. Small bias devices give
       -26 to -28 dB at the worst seed, and at code 1 some seeds rail z2.
     - blocks thd_mismatch and code 1
     - σ(Vos) ≤ 1.5 mV for each transconductor and σ(ΔI) ≤ 2% for each class-A source and sink.
       Degenerated pairs are the fallback.
     - thd and thd_mismatch rows (met). The channel at code 1 over the 20 seeds runs in
       `make code1`, outside CI, with every row met (doc/crossings.rst).
   * - R3
     - f0 at ff_hot. f0 ∝ 1/(nC), and the low MIM corner alone lifts f0 by 13.7%.
     - blocks f0
     - Multiplicative stack per corner, largest MIM units.
     - f0 row at ff_hot
   * - R4
     - Noise at tt and ff_hot. The f2 noise was divided by Q and gm_q's flat noise undercounted.
     - eats margin, stretch unmet
     - Noise table corrected, DR about 40 dB expected.
     - dynamic_range rows. The noise bench prints its largest contributors.
   * - R5
     - f0_ratio at ff_hot. Off-unit leakage at code 2, gm roll-off at code 16 and tracking
       peaking at 4 kHz together reach 6.8.
     - can block f0_ratio
     - Off units get the mirror gate pulled to vdd and the switch opened, pair W/L ≥ 2,
       follower loop without peaking.
     - f0_ratio rows. The tune bench prints f0 at both codes.
   * - R6
     - Codes 16 to 31 at tt. A fixed follower bandwidth lets α1 lag at 7.75 kHz, and Q rises.
     - minor
     - Superseded by C1. Every core current scales with code.
     - C1
   * - R7
     - Noise bench. .noise takes a node voltage, so an ammeter alone cannot give bp's noise.
     - minor
     - A current-controlled source copies the bp ammeter's current onto a node of its own.
     - noise bench and the known RC biquad test of the noise measurement
   * - R8
     - q at tt. Large mirror devices put mirror poles near 90 f0 and add about 6% to Q.
     - eats margin
     - Mirror nodes at 100 f0 or more at code 4. The matching areas allow only 20 to 30 f0, so a
       lead capacitor from z1 to f2 cancels the mirror lag instead.
     - q and q_mismatch rows
   * - R9
     - Follower loop on f1. Unity gain at 5 kHz cannot give a loop gain of 8 at 1 kHz.
     - minor
     - Unity gain between 8 and 12 kHz.
     - loop bench (ugf_hz beside pm_deg)
   * - C1
     - Q at code 31. With a fixed follower bias, the lag φ of α1 at 7.75 kHz gives
       1/Q' ≈ 1/2 - sin φ, so Q reaches 2.8 to 6.3 while both Q rows run at code 4.
     - misses the constant-Q requirement above code 16
     - The follower's class-A legs and aux amp are mirrored from the same code-scaled line
       as the transconductor tails, so the follower's bandwidth follows f0.
     - the project's own rows q_code1, q_code16 and q_code31 (codes bench, every corner)
   * - C2
     - DC offset of bp. gm_q's offset Vos1 - Vosq + ΔI2/gm1 is 2.6 mV at one sigma, 80 pA at
       code 4. The mean of abs(Ios + a sin) equals abs(Ios) while a < abs(Ios), so tones below
       about 160 pA give the same envelope as silence at two sigma.
     - hides small signals
     - A slow servo that nulls the DC current at the rectifier's class-AB stage (the offset
       servo design note).
     - the project's own rows idle_envelope and small_step at codes 4 and 31, nominal and over
       20 seeds at tt
   * - R10
     - Small-signal envelope row. The class-AB stage gives sqrt(I² + p²), so a 0.1 nA tone less
       the idle envelope reads 15 to 22% low with no offset at all. At code 31 the crossover
       charge on fol takes a share of a 0.1 nA tone.
     - blocks the servo's own row
     - The row is the step from a 0.1 to a 0.2 nA tone, which cancels the pedestal and flattens
       when an offset masks the tone. fol carries 21 fF instead of 42 fF.
     - small_step rows at codes 4 and 31
   * - R11
     - Start-up at ss_cold, code 4. gm_q's copy output drives an unclamped integrator far past
       its window while z1 slews, and linear recovery ends near 22 to 27 ms.
     - blocks startup
     - The integrator is clamped at nU ln(16) either side of vref, and the startup bench judges
       the servo by its output current within 5 pA.
     - startup row at every corner
   * - R12
     - Servo loop at code 31. Copies of the class-AB halves put a pole near 50 to 80 Hz at the
       null, and f_s scaled to 775 Hz leaves 10 to 21 degrees.
     - blocks stability
     - Sense units of their own with small mirrors keep the sense lag equal to a pole of 4 f_s
       or more, and f_s follows code only up to code 4.
     - servo_pm row at codes 1, 4 and 31 (servo_loop bench)
   * - R13
     - Correction range at code 1. The rectifier's class-A imbalance does not scale with code,
       while a range of 90 pA × code does.
     - defeats the servo at code 1
     - Range of irect/3 plus ibias/12 per code step, 0.88 of it inside the clamps.
     - idle_envelope rows, and the code-1 run over the seeds (crossings note)

Review of the servo as built
----------------------------

The offset servo changed the architecture, so before it was simulated at corners one reviewer who
had no part in it read the specification, the plan, the as-built netlists and the servo's design
note, and worked cases through it by hand from operating points at tt. Nothing was run at other
corners for the review. The findings and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Code change while running, no input, tt. vref moves with code (0.695, 0.661 and 0.604 V at
       codes 1, 4 and 31) while int holds its voltage against vss. A step from code 4 to 31
       leaves int 57 mV off vref, so the servo sources about 2 nA into bp and decays with a
       1.6 ms time constant. The envelope stays above 25 pA for 4 to 12 ms, depending on the
       step (hand figures from the servo's measured output curve).
     - minor
     - None. The code is static on pins, so no row changes it while running. Returning C_int to
       vref removes the step but made the offset transient four times slower at tt, so it was
       not taken. The README states the settling after a code change.
     - codechange bench (code 31 to 1 at tt, outside CI): 47 pA 5 ms after the change, the servo
       within 5 pA after 20.7 ms
   * - S2
     - Code 0 at ff_hot. The gain current is the code part, so at code 0 the integrator's inputs
       fall to a few fA, below the junction leakage of int at 70 C (about 0.2 pA). int goes to a
       clamp and the servo drives about 0.4 nA into bp of an idle channel (hand estimate).
     - minor
     - A decode of code 0 in the DAC parks the channel. The ties and irect are opened, int is
       held at vref by a switch, and env is pulled to vss. The servo's design note (Code 0)
       describes it.
     - own rows idle_code0, supply_code0 and wake at every corner
   * - S3
     - Start-up, tt. From 5.0 to 6.5 ms int saws between 0.533 and 0.603 V every 0.9 ms, because
       the clamp trips 35 mV outside the window and releases 35 mV inside it (two integrators in
       series). The design note said the servo sits at the clamp.
     - minor
     - None. Start-up ends in linear settling, and the design note now describes the clamp's
       cycling.
     - startup row at every corner (17.1 ms at ss_cold)
   * - S4
     - CPU time. The offset bench took 92 s at code 4 and 151 s at code 31 at tt on the extracted
       core, about 93 CPU minutes for its rows, because alterparam and reset reparse the
       netlist with its model cards for each tone.
     - eats margin
     - The three cases run in one transient, with the tones started by delayed sources. The thd
       and channel benches change their tone with alter. KLU, which took up to 40 iterations a
       time point at ff_hot, is left out (failure notes, Channel).
     - the time of the sign-off run, recorded with the results
   * - S5
     - The servo's design note and R11 and R13 gave figures from before the core was drawn, and
       the clamp range listed as measured was a hand figure. The sweep at tt gives +0.725 and
       -0.751 nA at code 4 and +3.04 and -3.11 nA at code 31, 0.79 to 0.85 of the range current.
     - minor
     - Figures taken again from the sign-off run on the drawn core.
     - the design note and the README's table

Found sound by the reviewer: the headroom at ss_cold of the output tail (about 0.2 V), the pfet gain
device (0.4 V) and the sense copies (0.23 V at 1 nA peaks), the range against 4 sigma of the offset
at codes 4 and 31, a residual near 1 pA, the sense pole at about 3.6 times the servo corner at
ff_hot, f_s above f0/10 at ss_cold, start-up near 16 ms at ss_cold, the noise budget, and the
supply. Not checked by the reviewer: the clamp loop's small-signal behaviour, the rectifier's input
follower with the servo's capacitance on bp, and any seeded or corner run.

Review of the landing and of the plan beyond the specification
---------------------------------------------------------------

After the servo, the drawn core and the model landed, the netlists, benches, layout script,
extraction and model were read as at a design review, with a few short runs to confirm each case,
and the plan for the whole code range, the off state, overload, more drawn blocks and the bank
was reviewed by hand. The findings and what covers each. A finding of a later step is marked
planned.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - Magic's extraction counts metal4 over each MIM plate as 72 fF of coupling to the metal3
       below, although the plate lies between them. z1 carries 555 fF to vss, 435 fF of it this
       artefact, and the core reads 947 Hz at tt against 987 Hz without it.
     - eats f0 margin at ss_cold
     - Metal4 only over each plate's contact strip, 3% of the plate's width on the array's
       units and 5% on the lead and compensation capacitors.
     - f0 rows on the redrawn core: 967.3 Hz at tt and 824.4 Hz at ss_cold in run D of the
       README, against 930.1 and 797.2 Hz before. The extraction still counts about 12.5 fF on
       each of z1 and z2 (design failures, Layout).
   * - R15
     - layout/biquad_core.tcl computes its layout (a row placer, track assignment, left-edge
       packing and a search for a free riser), so no wire is written down.
     - breaks the layout rule
     - A script that places every device and draws every wire at written coordinates.
     - layout/biquad_core.tcl and layout/rectifier.tcl, with DRC, LVS and their rows in
       signoff/biquad_core.toml and signoff/rectifier.toml (SIGNOFF PASS in run D)
   * - R16
     - The two follower loop nodes couple by 17.5 fF and f2 couples to the first by 13.6 fF, which
       the loop bench lumps to vss.
     - minor
     - The two loop nodes lie in vss rings of their own on either side of the lead capacitor,
       about 85 µm apart, and the loop bench's loads come from the new extraction.
     - follower_pm on the redrawn core: 56.6 degrees at tt and at ss_cold in run D. The
       extraction finds no capacitance between the two loop nodes or between f2 and the
       first, and 1.2 fF from f2 to the second (its own aux gate).
   * - R17
     - The follower sinks are single units either side of their reference, not common-centroid.
     - minor
     - Each vbn unit is two 6/15 halves, and the sixteen halves of the core stand
       point-symmetric in two rows of eight, so every copy is common-centroid with the diode.
     - thd_mismatch on the redrawn core: worst -32.8 dB over the 10 seeds in run D, as before
   * - R18
     - Code 31, tt. The rectifier's input follower ran on the fixed irect leg, so its three-unit
       class-A sink (3.3 nA) capped bp, and the aux amp's 80 µm² gate hung on bp. The input peak
       for -30 dB THD was 0.10 nA at code 31, and 7.75 nA read -19.7 dB.
     - blocks the bank's upper channels
     - Above code 5 the class-A legs carry three times the excess of code × Iu/5 over Iu, from
       added units. The aux input is 10 µm². The aux amp stays on the fixed leg, because its
       scaled current left the common-gate device no drain voltage at ff, 1.62 V and 70 C
       (design failures, Whole code range).
     - own row thd_code31 at every corner (-34.3 dB at tt, -34.2 dB at ss_cold in run D of the
       README). `make fullscale` at codes 1, 2, 4, 8, 16, 24 and 31 (doc/fullscale_tt.csv).
   * - R19
     - Code 0, 40 ms transient: idle envelope 56.9 pA at ff_hot, 12.9 pA at tt, and 16.6 nA of
       supply at tt without the reference.
     - blocks the bank's power and features
     - A decode of code 0 in the DAC gates the ties and irect (warm park), holds the servo's
       integrator at vref and pulls env to vss.
     - own rows idle_code0, supply_code0 and wake at every corner
   * - R20
     - Overload, tt. A 3 nA burst at code 4 moved the servo to +228 pA and the envelope stayed
       above 25 pA for about 5 ms. At code 1, 6 nA pinned the servo at its clamp and the envelope
       read 0.12 nA, below the 0.37 nA of a 3 nA input.
     - wrong features under loud input
     - See R27.
     - own rows envelope_monotonic and burst_recovery at every corner
   * - R21
     - The model's block decks measure their own copies of the OTAs and the lead capacitor, so a
       core whose OTA1 has a third tail unit reads 18.6% off in the model. Missing wire nets read
       as zero and tails are found by device name.
     - the model follows the design only by hand edits
     - Decks that read each instance's subcircuit and sizes from the netlist, and fail on what
       they do not measure.
     - planned: a variant test outside CI
   * - R22
     - Nine mutations of the measurement and model code pass every test, the sweep prints a model
       miss and exits 0, and datasheet figures are typed in with no generated table behind them.
     - a wrong figure would pass
     - Known-answer tests for every untested function, a sweep miss that fails or is recorded,
       every datasheet figure from a generated table.
     - planned: the tests and the datasheet
   * - R23
     - The rectifier's input follower is a feedback loop whose margin was shown only by a block
       bench outside CI, through 40 fF, while bp carries gm_q's copy drains, the servo's output
       and wiring.
     - a stability row was missing
     - A loop bench of the follower in the channel, opened between its aux amp and the
       common-gate device, with bp's real load.
     - own row rectifier_pm at codes 1, 4 and 31 at every corner (65.7 to 81.7 degrees in run D)
   * - R24
     - Crossings with the MIM low, 0 C and 1.62 V (ss and ff), 1 nA at f0. The envelope read 0.80
       and 0.84 nA and the rectifier ratio 1.23 and 1.30, from an oscillation near 20 kHz.
     - breaks channel_typ at a crossing
     - The loop was the rectifier's input follower (21.9 degrees at tt, 18.7 degrees at
       ff_1v62_0c). Its aux input now puts 10 µm² of gate on bp instead of 80 µm² (design
       failures, Whole code range).
     - signoff/channel_crossings.toml at both crossings, run by `make check`; the channel, thd and
       rectifier_loop benches in `make crossings`
   * - R25
     - Bank f0 at ss_cold and ff_hot. An untrimmed PTAT channel moves f0 by -16 to -27% at ss_cold
       and +4 to +13% at ff_hot over codes, so every channel misses a ±10% row at ss_cold.
     - blocks a bank f0 row as first planned
     - The bank's rows judge what the bank adds: neighbour ratios, channel 6 in the f0 window,
       each channel within ±3% of the single channel at its code and share.
     - planned: the bank's rows
   * - R26
     - A splitter gain of one. Channel 0 reads -15.5 dB THD at 1 nA while channel 15 needs about
       3 nA for 36 dB.
     - blocks the bank's envelope and dynamic range
     - Splitter gain of code times share over four, and thd_code31 held at 7.75 nA.
     - thd_code31 (this step); planned: the bank's per-channel rows
   * - R27
     - Overload at codes 1 and 4. bp carries at most I_Bq plus the servo's clamp, so a trigger on
       the rectifier's class-A never fires. CF1's one-unit sink runs out first (above about 0.47 nA
       at code 1), z1 rails, and the clipped wave's mean drives the servo to its clamp.
     - the planned overload fix would not act
     - A flag of the core's overload holds the servo's gain off while it stands and for a few
       2Q/ω0 after.
     - own rows envelope_monotonic and burst_recovery
   * - R28
     - Code 0 with supply ≤ 1 nA. Keeping vref and vcas costs 1.7 to 2.2 nA, and gating them
       floats the reference cascodes, so the wake would start from charged capacitors that no
       bench runs.
     - blocks supply_code0 or voids the wake row
     - Supply at code 0 ≤ 3 nA with a warm park, and a wake bench from a parked state reached by a
       transient (code 4, 0, 4).
     - own rows supply_code0 and wake at every corner
   * - R29
     - CI time of the bank. A seeded whole-bank .ac, envelope transients of the whole bank and
       many-step overload transients would add well over 40 minutes on 8 cores.
     - breaks the 30-minute aim
     - One nominal whole-bank .ac per corner, envelope and noise rows on one-channel decks, five
       overload steps.
     - the CI time recorded with each landing (five overload steps in this step); planned: the
       bank

Review of the code range, the off state and overload as built
-------------------------------------------------------------

The code-scaled rectifier legs, the park at code 0 and the overload flag changed the
architecture, so before the sign-off run of this step one reviewer who had no part in them read
the specification, the plan, the as-built netlists and the design notes, and confirmed each case
with short runs at tt (and ff_hot where named). The rectifier's change had already been run at the
corners and crossings while the oscillation was found, and the park and the flag had been run
at the three corners. No seeded run was made for the review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Code 31, tt, a steady 3 nA tone at f0. The servo moved from 407 to 1015 pA, so the DC into
       the rectifier reached 18% of the band-pass peak, and after 20 periods of 3 nA the envelope
       still read 196 pA 14 periods later. The nfet split passed 4.45% of the positive sense copy
       and the pfet split 8.07% of the negative one, because the two nfet followers that shift the
       pfet split's gates sit about 0.1 V apart and their body effect passes only 92.8 of the
       112.1 mV between the pfet diodes. The weighting error grows with the density ratio that the
       gain cap sets above code 4.
     - eats margin at the upper codes (no row)
     - Tried: the followers with their bulk on their source (an isolated p-well when drawn). A
       3 nA tone then moved the servo by 115 pA at code 4 and 166 pA at code 31 instead of 232 and
       607 pA, but the idle envelope at ff_hot and code 31 rose from 18.8 to 24.8 pA against the
       25 pA of idle_envelope, so the change was taken back (design failures, Whole code range).
       Open: one split for both halves. The recovery at code 31 is stated as a limit of use.
     - burst bench at code 31 outside the rows (datasheet, Overload)
   * - V2
     - The overload flag was first measured on the rectifier with the fixed class-A leg, where
       envelope_monotonic read 0.960 at ff_hot and code 31, and its 10 nA step does not reach
       CF1's run-out at code 31 (about 15 nA by hand).
     - minor
     - Measured again on the merged channel (3.12 to 3.17 at code 31). A run outside the rows
       steps code 31 through 0.3 to 30 nA.
     - envelope_monotonic at every corner; the overload bench with scale = 3 (datasheet,
       Overload)
   * - V3
     - Documents quoted figures of netlists that were no longer the design: full scale 0.10 nA at
       code 31, start-up and the recovery after a code change from a hand figure.
     - minor
     - Tables and notes taken again from the sign-off run of this step; the code change from
       code 31 to code 1 is a bench of its own outside CI.
     - the README and the datasheet; `make crossings` runs the codechange bench at tt
   * - V4
     - A parked channel still draws its reference current (5.05 nA of iref at ff_hot against
       1.09 nA of its own supply), which supply_code0 leaves out by definition.
     - minor
     - planned: the bank's shared mirror gates a parked channel's share
     - planned: the bank's supply row

Found sound by the reviewer: the knee of the excess (off at code 4), the follower's margin at
codes 1, 4 and 31, bp's headroom after the smaller aux device (gm_q's copy sink keeps its main
device saturated), the decode and the gating at code 0, an endless park (nothing rails, and the
wake from it takes 8.56 ms), the flag drawing nothing at park, start-up with the flag, and the
CPU time of the new benches. Not checked by the reviewer: seeded runs, the rows at other corners,
a wake to other codes or in a quarter-reference channel, glitches through code 0 during a code
change, and layout.
