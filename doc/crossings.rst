Crossings and the code-1 run
============================

The sign-off corners put process, supply, temperature and passives together the way they are
expected to be worst (ss_cold and ff_hot). Each block's shortest bench was run once more at the
crossings that the ranges allow, where a block could stop working at a combination that neither
corner holds, and the channel was run at code 1 over the mismatch seeds. Neither run is part of
CI. Both use bench/crossings.toml, which includes the channel's configuration, so every row whose
bench runs there is judged at each crossing as well.

The crossings below come from the run of ``make crossings`` on 2026-12-25 (455 s on 8 cores) on
the netlists of the commit that drew the rectifier and redrew the core, both extracted, the same
commit as run D of the README. Every row is met at every crossing. The code-1 run over the seeds
was not run again for this step, so its figures further below are from the netlists before the
redraw. The wake, overload and burst benches are not in this run, so their rows are shown at the
three sign-off corners only.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temp (C)
     - res, cap
   * - ss_1v62_70c
     - ss
     - 1.62
     - 70
     - high
   * - ss_1v98_0c
     - ss
     - 1.98
     - 0
     - high
   * - ff_1v62_0c
     - ff
     - 1.62
     - 0
     - low
   * - ff_1v62_70c
     - ff
     - 1.62
     - 70
     - low
   * - sf
     - sf
     - 1.8
     - 27
     - nominal
   * - fs
     - fs
     - 1.8
     - 27
     - nominal
   * - ss_cap_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_cap_high
     - ff
     - 1.98
     - 70
     - high

Channel rows at the crossings (ac, loop, startup, offset and servo_loop benches). The offset and
servo rows run at their codes, given after the figure.

.. list-table::
   :header-rows: 1

   * - crossing
     - f0 (Hz)
     - q
     - follower_pm (deg)
     - startup (ms)
     - idle_envelope (pA), code 4, 31
     - small_step (pA), code 4, 31
     - servo_pm (deg), code 1, 4, 31
   * - ss_1v62_70c
     - 858.6
     - 2.009
     - 58.1
     - 13.64
     - 14.1, 16.4
     - 61.1, 56.0
     - 84.6, 74.9, 77.3
   * - ss_1v98_0c
     - 862.8
     - 2.018
     - 56.4
     - 14.21
     - 11.4, 11.3
     - 61.4, 55.7
     - 85.8, 78.0, 80.3
   * - ff_1v62_0c
     - 1054.8
     - 2.140
     - 55.2
     - 12.87
     - 11.0, 11.0
     - 66.0, 59.7
     - 84.9, 75.1, 77.0
   * - ff_1v62_70c
     - 1095.1
     - 2.134
     - 56.9
     - 10.37
     - 14.4, 17.1
     - 65.9, 56.3
     - 84.0, 72.9, 75.6
   * - sf
     - 966.7
     - 2.068
     - 57.6
     - 13.30
     - 11.9, 11.9
     - 63.6, 56.4
     - 84.8, 74.9, 76.5
   * - fs
     - 967.8
     - 2.064
     - 55.6
     - 13.41
     - 12.1, 12.1
     - 63.3, 56.9
     - 84.7, 74.8, 76.0
   * - ss_cap_low
     - 1045.7
     - 2.145
     - 55.8
     - 13.17
     - 11.0, 11.0
     - 66.1, 58.3
     - 84.6, 74.7, 77.0
   * - ff_cap_high
     - 896.2
     - 2.013
     - 57.5
     - 10.55
     - 15.3, 18.2
     - 61.1, 56.1
     - 85.2, 76.3, 78.8

The channel's envelope, its THD at code 4 and at code 31, and the rectifier's follower loop at
the crossings (channel, thd and rectifier_loop benches). thd_code31 is 7.75 nA at code 31.

.. list-table::
   :header-rows: 1

   * - crossing
     - channel_typ (nA)
     - channel_rejection (dB)
     - rectifier ratio
     - thd (dB)
     - thd_code31 (dB)
     - rectifier_pm (deg), code 1, 4, 31
   * - ss_1v62_70c
     - 0.616
     - 18.8
     - 1.000
     - -37.7
     - -37.2
     - 68.4, 68.1, 82.6
   * - ss_1v98_0c
     - 0.612
     - 18.7
     - 1.006
     - -35.4
     - -34.5
     - 66.3, 66.1, 81.5
   * - ff_1v62_0c
     - 0.646
     - 19.7
     - 1.004
     - -33.2
     - -31.8
     - 64.5, 64.3, 80.6
   * - ff_1v62_70c
     - 0.659
     - 20.0
     - 0.999
     - -36.3
     - -34.7
     - 66.3, 66.1, 81.8
   * - sf
     - 0.633
     - 19.3
     - 1.003
     - -35.6
     - -34.3
     - 66.5, 66.2, 81.5
   * - fs
     - 0.632
     - 19.3
     - 1.002
     - -35.7
     - -34.4
     - 65.7, 65.5, 81.6
   * - ss_cap_low
     - 0.646
     - 19.9
     - 1.002
     - -32.9
     - -31.7
     - 63.5, 63.3, 80.2
   * - ff_cap_high
     - 0.618
     - 18.6
     - 1.003
     - -38.4
     - -37.2
     - 68.9, 68.6, 82.8

Block benches at the crossings, which carry no row of their own: the core alone (bench/core.sp,
Q with an ideal vref), the follower's tracking at 4 kHz (bench/blocks/cf.sp), the gm ratio of OTA
and gm_q (bench/blocks/ota.sp), the DAC's output at code 4 and its headroom (bench/blocks/bias_dac.sp)
and the rectifier alone (bench/blocks/rectifier.sp).

.. list-table::
   :header-rows: 1

   * - crossing
     - core q
     - abs(alpha) at 4 kHz
     - gm ratio
     - ibias (nA)
     - vref - vcm (V)
     - rect_ratio
     - half-wave match (%)
   * - ss_1v62_70c
     - 2.008
     - 1.070
     - 1.998
     - 5.148
     - 0.476
     - 0.992
     - 0.2
   * - ss_1v98_0c
     - 2.012
     - 1.068
     - 1.989
     - 4.097
     - 0.378
     - 0.994
     - 7.0
   * - ff_1v62_0c
     - 2.139
     - 1.060
     - 1.993
     - 4.096
     - 0.358
     - 0.993
     - 4.3
   * - ff_1v62_70c
     - 2.136
     - 1.062
     - 2.001
     - 5.148
     - 0.458
     - 0.993
     - -2.1
   * - sf
     - 2.070
     - 1.067
     - 1.997
     - 4.501
     - 0.400
     - 0.993
     - 4.5
   * - fs
     - 2.066
     - 1.063
     - 1.991
     - 4.501
     - 0.414
     - 0.993
     - 6.0
   * - ss_cap_low
     - 2.146
     - 1.062
     - 1.989
     - 4.096
     - 0.374
     - 0.991
     - 3.7
   * - ff_cap_high
     - 2.004
     - 1.068
     - 2.001
     - 5.150
     - 0.461
     - 0.995
     - -0.3

In the run before the redraw three things were mended, and each is in the design failure notes
(Whole code range). The channel and thd benches joined the run then. At the two crossings with the
MIM low, 0 C and 1.62 V, the rectifier's input follower had oscillated near 20 kHz (envelope 0.80
and 0.84 nA, ratio 1.23 and 1.30) until its aux input device was made small. Those two crossings
are kept in CI as signoff/channel_crossings.toml (the channel bench's envelope and ratio and the
follower's margin). With the aux amp's current following the code, thd_code31 read -29.6 dB at
ff with 1.62 V and 70 C, and the aux amp stays on the fixed leg. The servo_loop bench then failed
to find its operating point at ss with 1.98 V and 0 C and fell back on a transient that left the
integrator at a rail, so it now starts the search with int near vref and fails when int is not
within 0.1 V of vref.

The worst margins left are thd_code31 with the MIM low, 0 C and 1.62 V (-31.8 dB at ff_1v62_0c and
-31.7 dB at ss_cap_low against -30 dB), startup at ss with 1.98 V and 0 C (14.2 ms against 20 ms),
the idle envelope at ff with cap high, code 31 (18.2 pA against 25 pA), and the step at code 31 at
ss with 1.98 V and 0 C (55.7 pA against 50.96 pA). Against the run before the redraw, f0 rose by 3
to 5% at every crossing (mostly the MIM contact strips), and the follower margin fell by 2 to 3
degrees (55.2 degrees at ff_1v62_0c). The loop nodes now carry 9 fF of wiring instead of 54 to
71 fF, which moves the loop's unity gain up towards its second pole; no run has separated that
from the other changes of the redraw.

Code 1 over the seeds
---------------------

At code 1 every core current is a quarter of its code-4 value, while the followers' class-A
imbalance and the rectifier's front-end offset are not, so this is where a seed's loop could fail
to absorb its offsets and drive a z node to a rail. Over the 20 seeds at tt:

.. list-table::
   :header-rows: 1

   * - figure
     - 20 seeds
   * - z1 (V)
     - 0.691 to 0.698
   * - z2 (V)
     - 0.688 to 0.699
   * - f0 (Hz)
     - 238 to 252
   * - q (row q_code1_seeds, 1.7 to 2.4)
     - 1.98 to 2.30
   * - idle envelope (row idle_code1_seeds, at most 25 pA)
     - 11.0 to 13.8 pA
   * - small step (row small_step_code1_seeds, 50.96 to 76.44 pA)
     - 56.1 to 65.0 pA

Every seed keeps both z nodes between 0.688 and 0.699 V, far from either rail, and the servo's
fixed range holds the envelope at code 1. The nominal Q at code 1 is the row q_code1 of the
channel's sign-off.

Commands::

    make crossings    # signoff sim bench/crossings.toml ... --corner <the eight crossings> --samples 0
    make code1        # signoff sim bench/crossings.toml code1 code1_offset --corner tt
    signoff sim bench/crossings.toml servo_loop --corner <the eight crossings> --samples 0
