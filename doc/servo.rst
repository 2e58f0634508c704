Offset servo
============

The servo is a slow loop that nulls the DC current reaching the rectifier's class-AB stage. It
senses the signed current at the crossover node fol, integrates a code-scaled share of it on a
small capacitor, and feeds a push-pull correction current into bp, ahead of the ammeter that the
benches read. The ac, thd, noise, channel and offset benches therefore see the servo's corner,
ripple and noise.

.. code-block:: text

   bp ──►[rectifier: follower ─► fol ─┬─ class-AB units ─► mirrors x2 ─► env
   ▲                                  └─ sense units ─► sense_pos, sense_neg
   │                                                        │
   │     [servo: split by I_gain/(I_gain + 2 I_range) ─► int (C_int) ─► pfet pair, tail I_range]
   └──────────────────────────────────────────────────────── out ◄──┘

.. list-table::
   :header-rows: 1

   * - pin
     - cell
     - function
   * - sense_pos
     - rectifier, servo
     - the rectifier sinks the positive sense half here, the common source of the servo's nfet split
   * - sense_neg
     - rectifier, servo
     - the rectifier sources the negative sense half here, the common source of the pfet split
   * - out
     - servo
     - correction current, joined to bp in the channel (pin servo of pawl_channel)
   * - ibias, irect
     - servo
     - gates of the code-scaled line and of the rectifier's fixed leg
   * - vref
     - servo
     - reference of the output pair and of the clamp replicas
   * - park
     - bias_dac, servo
     - high at code 0, holds int at vref
   * - hold
     - overload, servo
     - asserted (at vdd) while the core's first follower has run out; cuts the servo's gain current

Design
------

Sense
~~~~~

A unit beside each class-AB input device (xsense_n, xsense_p) shares its gate and its source on
fol, so it carries exactly half of its half-wave. At the null the four devices on fol idle at
irect/384, about 2.9 pA each. The replica stack has eight units a side for this, so the pedestal
and the crossover of fol are as before, and each main half-wave mirror has a second output side
to restore the signal that the sense units take. The class-A source cascodes on fol are W = 2 um,
which halves fol to 21 fF, and the mirror devices are 4/2, so that a mirror node settles within
1.5 ms at a 0.1 nA tone.

Each sense unit feeds a small mirror of its own (W = 1, L = 1 um) in the rectifier. The nfet copy
sinks the positive half from sense_pos and the pfet copy sources the negative half into
sense_neg. The residual offset is the mismatch of the two sense paths at the null, relative to the
quiescent current of the sense units.

Gain schedule
~~~~~~~~~~~~~

The output pair's transconductance is its tail, the range current, so a range that grows with
code would raise f_s with it. The sense currents are therefore split before the integrator, each
half between a gain device and a range device with a common source. The split follows the
densities of the reference diodes:

.. math::

   \beta = \frac{I_g}{I_g + 2 I_{range}}

because the gain diode carries the gain current I_g in eight units and the range diode a quarter
of the range current in one unit. The loop's unity-gain frequency is
f_s = a β G_o / (2π C_int), with a = 1/2 the sense share and G_o = I_range / (2 n U_T) the output
pair's transconductance. For I_g well below 2 I_range the range cancels and f_s follows I_g.

The gain current is the code part of the range, capped at its fixed part. A pfet copy of the code
part feeds the knee node against a second fixed tap, a cascoded diode takes the excess, and its
copy is taken off the gain diode. The cap lies at code 4, so f_s scales with code up to code 4
and holds above.

The nfet split stands on a lift diode so that sense_pos keeps its headroom at the peaks of the
signal. A pfet lift would take 0.7 V, so the pfet diodes hang from vdd, and two matched nfet
followers move both gates down by one V_GS. The pfet split devices and their diodes are W/L = 2,
which keeps them in weak inversion at 1 nA.

Integrator, output and clamps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain share of the negative half charges int, the gain share of the positive half discharges
it, and the range shares are dumped. The pfet pair compares int with vref. Its int side drives an
nfet mirror that sinks from out, and its vref side sources into out, so the output spans plus and
minus the tail current.

Two replica pairs with a 16:1 device ratio trip at nU ln(16) from vref, where the output pair gives
tanh(ln 4) = 0.88 of its tail. Past the window, a switch draws a current limited to the range
current from int, or feeds it into int. An idle switch has its gate at least 0.3 V below its source,
so it leaks no more than a junction, because 0.1 pA on int moves the null by 1 pA.

Currents
~~~~~~~~

Every current is a copy of the code-scaled line ibias or of the fixed leg irect. A twelve-unit
series stack on the vbn line and a three-unit stack on the rectifier's bias units feed two pfet
diodes of eight units, and the tail, the references and the replicas are copies of both. A series stack carries about 20% more than its ratio, which only widens the range. Gain and
range come from the same stacks, so their ratio, and with it the schedule, does not depend on the
stack error.

Figures
-------

Hand estimates at code 4 and tt use n = 1.35 at pA and about 1.7 for the pfet pair at 0.44 nA,
whose slope factor rises with current. Measured figures are from the schematic at tt
(signoff sim, servo_loop, offset and noise benches), before the core was drawn, except the
clamp range.

.. list-table::
   :header-rows: 1

   * - quantity
     - hand estimate
     - measured at tt
   * - range current I_range, code 1, 4, 31
     - irect/3 + code · ibias_unit/12 = 0.37 + 0.092 code nA, 20% more from the stacks
     - 0.55, 0.88, 3.84 nA
   * - range at the clamp, code 4, 31
     - 0.88 I_range
     - +0.725 and -0.751 nA at code 4, +3.04 and -3.11 nA at code 31 (0.79 to 0.85 of I_range,
       from a sweep of int at tt)
   * - gain current I_g, code 1, 4, 31
     - min(code part, fixed part)
     - 0.11, 0.43, 0.44 nA
   * - split β at code 4
     - 0.43/(0.43 + 1.75) = 0.20
     - 0.17 (nfet side), 0.20 (pfet side)
   * - f_s at code 4
     - 0.5 · 0.19 · 10 nS / (2π · 1.22 pF) = 125 Hz
     - 116 Hz (f0/8.5), margin 76 degrees
   * - f_s at code 1
     - 0.5 · 0.092 · 7 nS / (2π · 1.22 pF) = 42 Hz
     - 37 Hz (f0/7.0), margin 85 degrees
   * - f_s at code 31
     - 0.5 · 0.054 · 41 nS / (2π · 1.22 pF) = 145 Hz
     - 101 Hz, margin 76 degrees
   * - sense pole (lag at f_s taken as one pole), code 1, 4, 31
     - fol about 1.5 kHz, sense mirrors and split nodes about 1 kHz each
     - 450, 480, 410 Hz, that is 12, 4.1 and 4.1 f_s
   * - clamp window
     - vref ± nU ln(16) = ±97 mV
     - output at the trip 0.88 I_range
   * - integrating capacitor
     - 24.5 x 24.5 um cap_mim_m3_1
     - 1.2 pF
   * - supply at code 4
     - 4.1 nA (reference diodes, tail, knee, gain copies, followers, replicas)
     - 4.1 nA (supply bench 98.6 nA against 94.5 nA before)
   * - noise at the rectifier input, 100 Hz to 20 kHz, code 4
     - four devices of the output branch at 0.44 nA: 2 · sqrt(2 q I · 19.9 kHz) = 3.4 pA
     - 3.6 pA (sum of the servo's .noise contributors)

The split at the pfet side is 20% above the nfet side, because the nfet split devices see unequal
drain voltages, and the nfet sense mirror gains 7%. The null is the balance of the two shares, so
the halves weigh the signal 12% apart, and a tone of peak A moves the DC point by about
2/π · 0.06 · A. At 0.1 nA that is 4 pA, which changes the envelope by less than 0.1 pA. Cascodes on
the dumped sides brought the halves within 4%, but at ss_cold and 1.62 V they leave the split
devices no drain voltage, so they are not used.

Ripple
------

At 1 nA peak and f0 (thd bench, code 4) the servo's output at f0 is 119 pA, 12% of the band-pass
current, as the high-pass response f_s/f0 predicts. Its second and third harmonics are 48.5 and
51 dB below the band-pass fundamental.

At code 31 the rectifier's follower no longer holds its input through the crossover, and bp
carries a 3.6 mV third harmonic at 0.45 nA peak (tt). Every capacitance on bp turns that into
current. The servo's output adds about 20 fF to bp, of which 15 fF are estimated wire loads, and at
0.45 nA its output carries a 10 pA third harmonic. With the servo's output held on a fixed
voltage instead of bp, the current into the rectifier reads -27.9 dB THD, and with it -22.7 dB.
No row binds at code 31. The input full scale for -30 dB THD against code is listed in the README.

Results
-------

The servo's rows from run C of the README (drawn core extracted, the servo, rectifier, DAC and
overload flag as schematics). Every locked row of the channel is met with the servo in, and the
README's table gives them.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - worst (where)
   * - idle_envelope, code 4 and 31
     - at most 25 pA
     - 12.0, 12.0
     - 18.8 (ff_hot, code 31)
   * - idle_envelope_mismatch, 20 seeds
     - at most 25 pA
     -
     - 14.1 (code 4, seed 9)
   * - small_step, code 4 and 31
     - 50.96 to 76.44 pA
     - 64.8, 59.0
     - 57.7 (ss_cold, code 31)
   * - small_step_mismatch, 20 seeds
     - 50.96 to 76.44 pA
     -
     - 54.5 (code 31, seed 10)
   * - servo_pm, code 1, 4, 31
     - at least 50 deg
     - 85.2, 75.9, 77.0
     - 74.4 (ff_hot, code 4)

The loop's unity-gain frequency f_s reads 36.6, 116 and 91 Hz at codes 1, 4 and 31 at tt, 93 Hz
at code 4 at ss_cold (f0/8.6, above f0/10) and 51 Hz at code 1 at ff_hot (f0/5.4, below f0/5),
in run C. Without the servo the idle envelope over the seeds at tt was 13 to 273 pA at code 4 and
71 to 1488 pA at code 31 (first cut of the channel).

The offset bench runs its three cases in one transient, 38 s at code 4 and 54 s at code 31 at tt.

Start-up
--------

At power-up int starts near 0 V, below its window, so the servo sinks its full range from bp until
the lower clamp has lifted int back into the window. The DAC and the core come up at about 3 ms,
and z1 overshoots while gm_q's copy output sources into bp. The clamp does not hold int still at
the window's edge. It trips about 35 mV outside the window and releases about 35 mV inside it,
because the clamp and the integrator form two integrators in series, so from 5.0 to 6.5 ms at tt
int saws between 0.533 and 0.603 V every 0.9 ms and the output swings between -600 and -910 pA.
After that the servo settles linearly together with the core's loop. The startup bench judges
the servo by its own output current with a 5 pA tolerance. The servo is the last to settle at
every corner.

Code 0
------

At code 0 the DAC raises park. It opens the spare-output ties and irect and pulls irect to vss,
so every current of the servo stops, and an nfet switch holds int at vref. vref stays up on about
a quarter of its running current, which keeps it within 9 mV of its running level at code 4, so
a wake starts with int near the null and settles as a small signal. While running, the switch's
gate sits at vss, 0.6 V below int, and only its drain junction leaks onto int: 1.3 fA at tt and
72 fA at ff_hot. At ff_hot the servo's output at the null moves from -1.1 to -1.9 pA with it
(offset bench, code 4).

The wake bench parks the channel for 300 ms and returns it to code 4. The servo is again the
last to settle, 7.6 ms after the wake at tt, 8.6 ms at ss_cold and 9.1 ms at ff_hot (signoff sim,
extracted core). The parked core's z1 and z2 drift on pA currents for hundreds of ms, by 0.1 mV/ms
at tt and up to 0.6 mV/ms at ff_hot at the end of the park. After a 1 s park the wake at ff_hot
read 8.9 ms with a 100 us step.

Response near f0
----------------

The sense poles lag the loop by about 34 degrees at 1 kHz, so at f0 the loop gain, about f_s/f0 in
size, has a negative real part and lifts the band-pass gain instead of cutting it. At code 4 the
peak gain reads +0.70 dB against +0.04 dB without the servo (schematic core, tt), f0 moves from 1000 to 982 Hz and Q from
2.09 to 2.07. The response stays linear. At code 31 the loop gain at f0 is 1.3% and the effect is
small.

Overload hold
-------------

Under loud input the core runs out before the rectifier does. CF1's class-A sink of one vbn unit
carries about 2.3 times the input at f0, so above about 0.47 nA at code 1 (1.9 nA at code 4) its
common-gate device turns off, z1 rails, and the clipped wave leaves a mean on bp. Without a hold
the servo integrated that mean, moved to +231 pA under a 3 nA tone at code 4 and to its clamp
(+446 pA) under 10 nA at code 1, where the envelope then read 0.12 nA against 0.39 nA at 3 nA.

The overload block (spice/overload.spice) watches f1, the channel's in pin, and asserts hold while
CF1 has run out. While hold is asserted the servo's gain current is cut and both gain nodes are
cleared, so int keeps its charge and the envelope after a loud sound decays with the filter.

.. code-block:: text

   in (f1) ─► replica 1/4 of the aux device ─► det ─► trip ─► timer ─► expired
                  load 2 x 0.14 I_B                          0.6 pF, 0.14 I_B
   expired ─► delay (0.46 pF, 0.14 I_B up, 0.3 I_B down) ─► two inverters ─► hold
   hold ─► servo: switch on the pgain bank, gain to vss, gainp to vdd

- The replica copies CF1's aux input device at a quarter of its W/L with its gate on in, against
  a load of about five times its current, so det falls once f1 has risen nU_T ln 5 above its
  regulated level. f1 only rises when the common-gate device has turned off. The replica adds
  about 10 fF to f1, and the loop bench carries it in the f1 load (CF1's margin 69.3 degrees
  against 69.6, while CF2 sets follower_pm at 59.1 degrees as before).
- Each trip charges the timer to vdd, and a code-scaled current discharges it, so the hold ends
  about three 2Q/ω0 after the last trip at every code.
- CF1 runs out when the integrator is at the top of its ripple, which at these levels is about
  12% of the band-pass current at the servo's output. The hold therefore starts a quarter period
  after the trip, when the ripple crosses its mean.
- The nfets on ibias are a sixth of a vbn unit wide, to keep the line's capacitance and the
  start-up time as they were. Every current is a copy of ibias, so the block draws nothing at
  code 0 and 0.94 nA at code 4 (tt), where the supply bench reads 99.56 nA against 98.62 nA.

Figures of the block, from a copy of the flag beside the channel at its operating point, with a
0.3 V step of 50 us on the copy's in:

.. list-table::
   :header-rows: 1

   * - quantity
     - code 1
     - code 4
     - code 31
   * - trip above f1's level at tt (ss_cold, ff_hot)
     - 57 mV (52, 65)
     - 62 mV (56, 72)
     - 69 mV (62, 80)
   * - delay from trip to hold at tt, against a quarter period
     - 1.00 ms, 1.02 ms
     - 0.30 ms, 0.27 ms
     - 48 us, 37 us
   * - delay at ss_cold, ff_hot, against a quarter period
     - 1.57 ms, 0.56 ms (1.19, 0.88)
     - 0.46 ms, 0.18 ms (0.31, 0.23)
     - 72 us, 30 us (44, 31)
   * - hold after the last trip at tt, in 2Q/ω0
     - 8.3 ms, 3.2
     - 2.0 ms, 3.0
     - 0.26 ms, 2.7
   * - supply at tt
     - 0.25 nA
     - 0.94 nA
     - 6.8 nA

The delay follows the threshold of an nfet and misses the quarter period by up to 64% long at
ss_cold (code 31) and 36% short at ff_hot (code 1). The hold then keeps int up to half the ripple
away from its mean, which the servo removes after the hold with its own corner.

Results of the project's own rows (run C of the README, extracted core, tt, ss_cold, ff_hot):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - envelope_monotonic, code 1, 4, 31
     - at least 1
     - 1.103, 1.121, 3.154
     - 1.087, 1.101, 3.131
     - 1.108, 1.156, 3.183
   * - burst_recovery, code 1, 4
     - at most 10 periods
     - 4.14, 4.35
     - 4.22, 3.93
     - 4.60, 5.10

Without the flag (signoff sim at tt, on the rectifier before its legs followed the code) the
burst_recovery row read 3.79 and 5.11 periods and envelope_monotonic read 0.304 and 1.120 at codes
1 and 4.

- Recovery takes 4 to 5 periods, not the ring-down's 3, because the hold keeps the servo's own
  shift under a large tone (the halves weigh about 12% apart, +90 pA at 1 nA and code 4), and the
  servo removes it after the hold with its corner.
- At code 1 and 10 nA the core stops ringing. f2 and z2 fall to 0 V and bp carries a steady
  current of about -0.4 nA, which the envelope reads (0.44 nA against 0.39 nA at 3 nA at tt).
- At code 31 CF1 does not run out within 10 nA (about 15 nA by hand), and the flag stays idle
  there. With the rectifier's class-A legs following the code the ratio reads above 3 at code 31
  at every corner. Stepped through 0.3 to 30 nA (scale = 3, at tt, outside the rows) the envelope
  reads 0.16, 0.57, 2.07, 6.01 and 11.2 nA.
- The servo weighs the halves of a tone unequally, more so above code 4, because the two nfet
  followers that shift the pfet split's gates sit about 0.1 V apart and their body effect passes
  only part of the gate difference (design review, V1). At code 31 and tt, 20 periods of 3 nA
  move the null by 558 pA, and the envelope takes 41 periods of f0 to fall below 25 pA (burst
  bench with after = 80). With the followers' bulk on their source the shift fell to about a
  quarter, but the idle envelope at ff_hot and code 31 rose to 24.8 pA, so it was not kept.
- At tt the overload bench takes 84, 60 and 112 s of CPU at codes 1, 4 and 31, and the burst
  bench 76 and 55 s at codes 1 and 4.

Not covered
-----------

- A code change while running leaves int where it was while vref moves with code. From code 31
  to code 1 at tt with no input, the envelope reads 770 pA 1 ms after the change, 47 pA after
  5 ms and 14.7 pA after 10 ms, and the servo is within 5 pA of its null after 20.7 ms
  (codechange bench of bench/crossings.toml, outside CI).
- The wake is run from code 0 to code 4 only. The parked vref (0.670 V at tt) lies 25 mV below
  its running level at code 1 and 66 mV above it at code 31 (running levels from review finding
  S1), so a wake to those codes starts further from the null. It is not simulated.
- The overload flag has not been run over the mismatch seeds. By hand its trip lies about fifteen
  sigma above the offset of the replica against CF1's aux device and of its load.
- The flag also trips while the core starts, and holds the servo until about 4 ms at code 4 (tt).
  The startup bench reads 13.75 and 17.19 ms at tt and ss_cold against 13.67 and 17.04 ms without
  the flag.
