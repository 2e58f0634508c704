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
(signoff sim, servo_loop, offset and noise benches).

.. list-table::
   :header-rows: 1

   * - quantity
     - hand estimate
     - measured at tt
   * - range current I_range, code 1, 4, 31
     - irect/3 + code · ibias_unit/12 = 0.37 + 0.092 code nA, 20% more from the stacks
     - 0.55, 0.88, 3.84 nA
   * - range at the clamp (0.88 I_range), code 1, 4, 31
     - at least 0.39, 0.66, 3.09 nA
     - 0.48, 0.77, 3.38 nA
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

Results at tt
-------------

Every locked row and the servo's own rows, schematic, tt, from signoff sim. The first cut's
column is the run that the README's table records.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - with the servo
     - first cut
   * - f0
     - 750 to 1250 Hz
     - 982.1
     - 1000.2
   * - q
     - 1.7 to 2.4
     - 2.073
     - 2.094
   * - f0_ratio
     - 7 to 9
     - 7.574
     - 7.515
   * - thd
     - at most -30 dB
     - -35.75
     - -36.55
   * - dynamic_range
     - at least 36 dB
     - 39.66
     - 40.1
   * - follower_pm
     - at least 50 deg
     - 58.29
     - 58.3
   * - supply_current
     - at most 140 nA
     - 98.62
     - 94.49
   * - channel_typ
     - 0.48 to 0.8 nA
     - 0.644
     - 0.619
   * - channel_rejection
     - at least 12 dB
     - 18.39
     - 20.71
   * - rectifier_stretch
     - 0.85 to 1.15
     - 1.016
     - 0.996
   * - startup
     - at most 20 ms
     - 12.78
     - 9.31
   * - q_code1, q_code16, q_code31
     - 1.7 to 2.4
     - 2.053, 2.158, 2.192
     - 2.044, 2.157, 2.191
   * - idle_envelope, code 4 and 31
     - at most 25 pA
     - 12.26, 12.25
     - 13 to 273 and 71 to 1488 over the seeds
   * - idle_envelope_mismatch, 20 seeds
     - at most 25 pA
     - 11.38 to 14.64
     -
   * - small_step, code 4 and 31
     - 50.96 to 76.44 pA
     - 64.68, 67.65
     - 9.8 at code 31
   * - small_step_mismatch, 20 seeds
     - 50.96 to 76.44 pA
     - 60.2 to 70.6 (code 4), 61.2 to 75.3 (code 31)
     -
   * - servo_pm, code 1, 4, 31
     - at least 50 deg
     - 85.3, 76.3, 76.1
     -

The step at code 31 sits 6% high because the band-pass gain at f0 is 1.065 there, with or without
the servo, and its spread over the seeds follows the spread of that gain (1.00 to 1.21). The worst
seed is 1.5% inside the limit.

The offset bench costs about 30 s of CPU at code 4 and 45 s at code 31 for each run. The rows'
40 seeded and 6 nominal runs take about 36 CPU minutes, most of it the 2 ms settling at code 31,
where T/200 is 0.7 us.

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

Response near f0
----------------

The sense poles lag the loop by about 34 degrees at 1 kHz, so at f0 the loop gain, about f_s/f0 in
size, has a negative real part and lifts the band-pass gain instead of cutting it. At code 4 the
peak gain reads +0.70 dB against +0.04 dB without the servo, f0 moves from 1000 to 982 Hz and Q from
2.09 to 2.07. The response stays linear. At code 31 the loop gain at f0 is 1.3% and the effect is
small.

Not yet shown
-------------

- The corners have not been run. The sense pole, f_s and the noise follow the PTAT currents, and
  the stacks' error moves with the corner, so f_s at ss_cold (at least f0/10 at code 4) and the
  noise at ff_hot (3.6 pA at tt against 4 pA) are the figures to check first.
- The pfet split hangs from vdd through one pfet diode and one nfet follower, about 1.1 V at tt.
  At ss_cold and 1.62 V sense_neg keeps about 0.7 V by hand, which the corner run must confirm.
- The code-1 channel over the seeds, where the fixed part of the range matters most, is run with
  the corners.
