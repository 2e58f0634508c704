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
     - not simulated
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
