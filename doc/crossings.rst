Crossings and the code-1 run
============================

The sign-off corners put process, supply, temperature and passives together the way they are
expected to be worst (ss_cold and ff_hot). Each block's shortest bench was run once more at the
crossings that the ranges allow, where a block could stop working at a combination that neither
corner holds, and the channel was run at code 1 over the mismatch seeds. Neither run is part of
CI. Both use bench/crossings.toml, which includes the channel's configuration, so every row whose
bench runs there is judged at each crossing as well.

The crossings below come from the run of ``make crossings`` on 2026-12-25 on the netlists of the
commit that added the code-scaled rectifier legs, the park at code 0 and the overload flag, with
the drawn core extracted. The servo_pm column comes from a second run of the servo_loop bench at
the eight crossings after its operating point was given a start near vref (see below). Every row
is met at every crossing. The code-1 run over the seeds was not run again for this step, so its
figures further below are from the netlists before it.
The wake, overload and burst benches of this step are not in this run, so their rows are shown
at the three sign-off corners only.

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
     - 830.4
     - 2.051
     - 60.4
     - 13.66
     - 13.9, 16.2
     - 62.5, 57.2
     - 84.9, 75.8, 78.0
   * - ss_1v98_0c
     - 834.3
     - 2.056
     - 58.8
     - 14.81
     - 11.4, 11.4
     - 63.1, 57.7
     - 86.2, 78.9, 80.9
   * - ff_1v62_0c
     - 1007.7
     - 2.179
     - 57.8
     - 13.62
     - 11.0, 11.0
     - 67.3, 62.0
     - 85.3, 76.2, 77.8
   * - ff_1v62_70c
     - 1046.6
     - 2.174
     - 59.5
     - 10.65
     - 14.3, 16.9
     - 67.2, 60.1
     - 84.3, 74.0, 76.4
   * - sf
     - 929.4
     - 2.110
     - 60.1
     - 13.93
     - 11.9, 11.9
     - 64.9, 58.6
     - 85.2, 75.9, 77.4
   * - fs
     - 930.7
     - 2.105
     - 58.1
     - 14.25
     - 12.1, 12.1
     - 64.7, 59.3
     - 85.2, 75.9, 76.8
   * - ss_cap_low
     - 998.9
     - 2.182
     - 58.5
     - 13.66
     - 11.0, 10.9
     - 67.4, 60.4
     - 85.2, 75.8, 77.7
   * - ff_cap_high
     - 867.1
     - 2.058
     - 59.8
     - 12.31
     - 16.0, 18.8
     - 62.4, 58.1
     - 85.5, 77.2, 79.5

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
     - 0.629
     - 18.7
     - 1.002
     - -37.5
     - -36.7
     - 66.3, 66.1, 80.3
   * - ss_1v98_0c
     - 0.626
     - 18.6
     - 1.012
     - -35.1
     - -33.9
     - 64.1, 63.9, 78.8
   * - ff_1v62_0c
     - 0.657
     - 19.5
     - 1.006
     - -33.0
     - -31.4
     - 61.8, 61.6, 77.5
   * - ff_1v62_70c
     - 0.671
     - 19.7
     - 1.002
     - -36.2
     - -34.3
     - 63.8, 63.5, 79.0
   * - sf
     - 0.646
     - 19.1
     - 1.005
     - -35.4
     - -33.8
     - 64.3, 64.0, 78.8
   * - fs
     - 0.643
     - 19.1
     - 1.004
     - -35.5
     - -33.9
     - 63.2, 63.0, 78.7
   * - ss_cap_low
     - 0.657
     - 19.7
     - 1.005
     - -32.8
     - -31.3
     - 60.4, 60.2, 76.8
   * - ff_cap_high
     - 0.630
     - 18.5
     - 1.005
     - -38.2
     - -36.6
     - 67.1, 66.8, 80.6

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
     - 2.041
     - 1.070
     - 1.998
     - 5.148
     - 0.476
     - 0.993
     - 0.5
   * - ss_1v98_0c
     - 2.044
     - 1.068
     - 1.989
     - 4.097
     - 0.378
     - 1.000
     - 6.7
   * - ff_1v62_0c
     - 2.169
     - 1.060
     - 1.993
     - 4.096
     - 0.358
     - 0.994
     - 4.3
   * - ff_1v62_70c
     - 2.166
     - 1.062
     - 2.001
     - 5.148
     - 0.458
     - 0.995
     - -1.8
   * - sf
     - 2.102
     - 1.067
     - 1.997
     - 4.501
     - 0.400
     - 0.995
     - 4.6
   * - fs
     - 2.097
     - 1.063
     - 1.991
     - 4.501
     - 0.414
     - 0.994
     - 5.8
   * - ss_cap_low
     - 2.176
     - 1.062
     - 1.989
     - 4.096
     - 0.374
     - 0.992
     - 3.6
   * - ff_cap_high
     - 2.037
     - 1.068
     - 2.001
     - 5.150
     - 0.461
     - 0.997
     - 0.2

Three things were mended on the way, and each is in the design failure notes (Whole code
range). The channel and thd benches joined this run in this step. At the two crossings with the
MIM low, 0 C and 1.62 V, the rectifier's input follower had oscillated near 20 kHz (envelope 0.80
and 0.84 nA, ratio 1.23 and 1.30) until its aux input device was made small. Those two crossings
are kept in CI as signoff/channel_crossings.toml (the channel bench's envelope and ratio and the
follower's margin). With the aux amp's current following the code, thd_code31 read -29.6 dB at
ff with 1.62 V and 70 C, and the aux amp stays on the fixed leg. The servo_loop bench then failed
to find its operating point at ss with 1.98 V and 0 C and fell back on a transient that left the
integrator at a rail, so it now starts the search with int near vref and fails when int is not
within 0.1 V of vref.

The worst margins left are thd_code31 with the MIM low, 0 C and 1.62 V (-31.4 dB at ff_1v62_0c and
-31.3 dB at ss_cap_low against -30 dB), startup at ss with 1.98 V and 0 C (14.8 ms against 20 ms), and the
idle envelope at ff with cap high, code 31 (18.8 pA against 25 pA).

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
