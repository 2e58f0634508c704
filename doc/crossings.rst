Crossings and the code-1 run
============================

The sign-off corners put process, supply, temperature and passives together the way they are
expected to be worst (ss_cold and ff_hot). Each block's shortest bench was run once more at the
crossings that the ranges allow, where a block could stop working at a combination that neither
corner holds, and the channel was run at code 1 over the mismatch seeds. Neither run is part of
CI. Both use bench/crossings.toml, which includes the channel's configuration, so every row whose
bench runs there is judged at each crossing as well.

The figures below come from the runs of ``make crossings`` and ``make code1`` on 2026-12-25, on the
netlists of this commit with the drawn core extracted. Both ended with every row met.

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
     - 831.2
     - 2.055
     - 60.4
     - 13.27
     - 14.0, 15.0
     - 62.7, 66.8
     - 85.0, 76.3, 75.6
   * - ss_1v98_0c
     - 834.9
     - 2.058
     - 58.8
     - 17.13
     - 11.5, 11.4
     - 63.2, 62.7
     - 86.3, 79.2, 79.8
   * - ff_1v62_0c
     - 1008.2
     - 2.183
     - 57.8
     - 12.12
     - 11.0, 11.0
     - 67.5, 68.2
     - 85.4, 76.7, 77.0
   * - ff_1v62_70c
     - 1046.9
     - 2.178
     - 59.5
     - 10.09
     - 14.5, 15.7
     - 67.5, 76.0
     - 84.4, 74.4, 74.0
   * - sf
     - 930.1
     - 2.114
     - 60.1
     - 13.31
     - 11.9, 11.9
     - 65.1, 63.4
     - 85.3, 76.4, 76.1
   * - fs
     - 931.3
     - 2.109
     - 58.1
     - 13.25
     - 12.1, 12.1
     - 64.8, 66.0
     - 85.3, 76.3, 76.1
   * - ss_cap_low
     - 999.3
     - 2.186
     - 58.5
     - 11.67
     - 11.0, 11.0
     - 67.6, 69.3
     - 85.3, 76.3, 76.7
   * - ff_cap_high
     - 867.8
     - 2.061
     - 59.8
     - 13.09
     - 16.2, 17.5
     - 62.6, 62.9
     - 85.5, 77.6, 77.8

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
     - 1.058
     - 2.000
     - 5.148
     - 0.476
     - 0.997
     - 3.2
   * - ss_1v98_0c
     - 2.044
     - 1.057
     - 1.991
     - 4.097
     - 0.378
     - 1.003
     - 6.3
   * - ff_1v62_0c
     - 2.169
     - 1.048
     - 1.995
     - 4.096
     - 0.358
     - 0.998
     - 3.6
   * - ff_1v62_70c
     - 2.166
     - 1.051
     - 2.003
     - 5.148
     - 0.458
     - 0.998
     - 3.7
   * - sf
     - 2.102
     - 1.055
     - 1.999
     - 4.501
     - 0.400
     - 0.998
     - 4.5
   * - fs
     - 2.097
     - 1.052
     - 1.993
     - 4.501
     - 0.414
     - 0.997
     - 5.3
   * - ss_cap_low
     - 2.176
     - 1.050
     - 1.991
     - 4.096
     - 0.374
     - 0.996
     - 2.9
   * - ff_cap_high
     - 2.037
     - 1.057
     - 2.002
     - 5.150
     - 0.461
     - 1.000
     - 5.9

Two things were mended on the way, and both are in the design failure notes. At fs and at ff with
cap high the startup bench first reported no settling, because the trapezoidal rule left the
servo current alternating between two values, and the bench now integrates with Gear's method.
The idle envelope at ff_hot (the sign-off corner) read 27 to 29 pA before the positive half's
nfet mirror of the rectifier was made longer. The worst margins left are startup at ss with 1.98 V
and 0 C (17.1 ms against 20 ms) and small_step at ff with 1.62 V and 70 C, code 31 (76.0 pA against
76.44 pA). The step at code 31 runs high where the band-pass gain at f0 exceeds one.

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
