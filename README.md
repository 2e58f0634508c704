# pawl_biquad

pawl_biquad is one untrimmed band-pass channel of the analog feature-extraction front end of an always-on keyword-spotting accelerator. It carries the two-CFTA current-mode biquad (Walde and Ahmad, "Realization of a New Current Mode Second-Order Biquad Using Two Current Follower Transconductance Amplifiers (CFTAs)", Figure 2) to SKY130 in weak inversion. A current input is filtered at f0 = code × 250 Hz with Q = 2, and a class-AB current-mirror rectifier turns the band-pass current into an envelope current for the accelerator's input mirror. The channel runs from 1.8 V (1.62 to 1.98 V, 0 to 70 C) and draws 94.5 nA at code 4 and tt.

```
   in (f1) ──►[CF1]── z1 ─┬─ C1 10 pF
               ▲          ├─ gm_q x- (G1 = gm/2, to vref)       z1 ──┤├── f2  lead 1.4 pF
               │          └─►[OTA1] x+ ──► f2 ──►[CF2]── z2 ─┬─ C2 10 pF
               │                                             └─►[OTA2]
               └──────────────────────────── x- ◄──────────────────┘
   gm_q x+ = bp ──►[rectifier]──► env ──► accelerator input mirror
   iref, code[4:0] ──►[bias_dac]──► ibias = code·Iref/4 ──► every core current (tails, followers)
                                 ──► vref, vcm, spare-output ties, rectifier bias
```

With gm1 = gm2 = gm and C1 = C2 = C we have f0 = gm/(2πC) and Q = gm/G1, and in weak inversion gm = I_B/(2nV_T). Q is the tail ratio of OTA and gm_q (two vbp units against one). Every core current, the follower's class-A legs and aux amp included, is a copy of the one code-scaled current from the DAC, so the follower bandwidth follows f0 and Q holds from code 1 to 31.

## Results

Schematic transistors with junction areas and estimated wire loads, from before the core was drawn. Figures from the run of `signoff run signoff/pawl_biquad.toml` on 2026-12-24 that ended SIGNOFF OPEN, typed out of that run's spec/values.csv by scripts/results_table.py. tt is 1.8 V and 27 C, the corners are ss_cold (ss, 1.62 V, 0 C, high res and cap) and ff_hot (ff, 1.98 V, 70 C, low res and cap), and mismatch rows run fixed seeds at tt.

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| f0 | ≥ 750 and ≤ 1250 Hz | 1000 | 1171 (ff_hot) | met |
| q | ≥ 1.7 and ≤ 2.4 | 2.094 | 2.165 (ff_hot) | met |
| q_mismatch | ≥ 1.7 and ≤ 2.4 |  | 2.331 (tt sample 13) | met |
| f0_ratio | ≥ 7 and ≤ 9 | 7.515 | 7.373 (ss_cold) | met |
| f0_ratio_mismatch | ≥ 7 and ≤ 9 |  | 7.403 (tt sample 2) | met |
| thd | ≤ -30 dB | -36.55 | -35.38 (ss_cold) | met |
| thd_mismatch | ≤ -30 dB |  | -33.91 (tt sample 4) | met |
| dynamic_range | ≥ 36 dB | 40.1 | 39.22 (ff_hot) | met |
| dynamic_range_stretch | ≥ 42 dB | 40.1 | 39.22 (ff_hot) | unmet (stretch) |
| follower_pm | ≥ 50 deg | 58.3 | 58.26 (ss_cold) | met |
| supply_current | ≤ 140 nA | 94.49 | 94.49 (tt) | met |
| channel_typ | ≥ 0.48 and ≤ 0.8 nA | 0.6191 | 0.6191 (tt) | met |
| channel_rejection | ≥ 12 dB | 20.71 | 20.07 (ss_cold) | met |
| rectifier_stretch | ≥ 0.85 and ≤ 1.15 | 0.996 | 0.9956 (ff_hot) | met (stretch) |
| startup | ≤ 20 ms | 9.312 | 11.51 (ss_cold) | met |
| model_f0 | ≤ 5 % | | | pending, not measured |
| q_code1 | ≥ 1.7 and ≤ 2.4 | 2.044 | 2 (ss_cold) | met |
| q_code16 | ≥ 1.7 and ≤ 2.4 | 2.157 | 2.267 (ff_hot) | met |
| q_code31 | ≥ 1.7 and ≤ 2.4 | 2.191 | 2.315 (ff_hot) | met |

Rows q_code1, q_code16 and q_code31 are the project's own. The table predates the offset servo. The servo's figures at tt, with every locked row rerun at tt, are in doc/servo.rst, and the corners have not been rerun with it. The channel bench of the same run read 1.017 nA peak reaching the input for a 1 nA source and 0.90 mV of ripple on vcm at tt. Open items, with their reasons, are in signoff/pending.

## Layout

The core is drawn by layout/biquad_core.tcl from the kit's device generators, and `make layout` writes it to build/layout/biquad_core.gds. It holds 94 MOS devices and 15 MIM units in 51,321 um² (doc/layout.png, drawn by scripts/layout_png.py).

- C1 and C2 are one array of twelve 30 x 27.5 um units, point-symmetric so that both centroids fall on the array's centre. The lead capacitor (26.5 um square, set at the top of the script) and the two compensation capacitors sit along its lower edge.
- The OTA pairs are ABBA with end dummies, each device as four 20 um stripes. gm_q's devices are two 40 um fingers each, also ABBA. Every pair has an n-well of its own on its tail node.
- Each follower's class-A source and sink units sit between the bias-line reference units they copy.
- gm_q, each OTA, each follower and the bias lines have a p-tap ring of their own on vss, the only net that taps the substrate.
- The devices stand in rows with a metal3 track for each net over its row. Ports and bias lines run on metal4 trunks beside the rows, and z1 and z2 on metal5 spines that also feed the array.

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and its extraction carries 3586 fF of wiring. The planted fault tests/faults/layout_cross_coupling.patch exchanges the drains of one half of gm_q's pair, and LVS catches it. signoff/biquad_core.toml holds these checks and the row core_q, which reads 2.100 at tt, 2.043 at ss_cold and 2.168 at ff_hot on the extracted core.

The channel's rows f0, q, q_mismatch and dynamic_range now run on the extracted core. At tt they read:

| row | schematic (table above) | extracted core |
|---|---|---|
| f0 | 1000 Hz | 947.7 Hz |
| q | 2.094 | 2.124 |
| q_mismatch, worst of 20 seeds | 2.331 | 2.325 (sample 18) |
| dynamic_range | 40.1 dB | 40.3 dB |
| follower_pm | 58.3 deg | 59.1 deg |

follower_pm stays a schematic row, with the loads on f1, f2 and the loop nodes taken from the extraction. f0 reads 5% low mainly because Magic counts the metal4 over each MIM plate as capacitance to the metal3 below (Design failures, Layout). The ss_cold and ff_hot corners and the other benches have not been run on the extracted core yet.

## Changes from the plan

- Every core current, the follower's class-A legs and aux amp included, is mirrored from the one code-scaled DAC current. With a fixed follower bias, Q would rise towards code 31.
- The mirror nodes sit at 20 to 30 f0, not 100 f0, because the matching areas add gate capacitance. A 1.41 pF lead capacitor from z1 to f2 cancels their lag at every code.
- The pair tails pull vref through the gate capacitance of the inn devices, so the core sinks 2 I_B from vref and the DAC's follower is sized for it. Without this Q read 2.35 at tt.
- The pfet pairs are W = 80, L = 1 um. The pfet's slope factor rises with current at these levels, and narrower or longer pairs gave f0(16)/f0(2) below 7 at ss_cold.
- The rectifier has a regulated current follower at its input. Without it the class-AB input jumped 0.3 V at each zero crossing, and the bp net's capacitance took enough charge to miss the THD limit.
- The offset servo splits its sense currents ahead of the integrator, in the ratio of a gain current to the range current, instead of scaling a gain stage after it. Any static stage between the integrator and the output pair ties the transconductance to the range, because the integrator's window stays a few nU_T wide.

## Blocks

| block | file | contents |
| --- | --- | --- |
| cf | spice/cf.spice | common-gate follower with its regulated-cascode loop and compensation capacitor |
| ota | spice/ota.spice | PMOS-input pair, diode loads, cascoded turnarounds, x+ and x- outputs |
| cfta | spice/cfta.spice | cf driving ota |
| gm_q | spice/gm_q.spice | the grounded conductance G1 with its cascoded copy output bp |
| core_lines | spice/core_lines.spice | the core's bias-line references (vbn, vbp, vbpc, vbnc) and the vref load, shared with the loop bench |
| biquad_core | spice/biquad_core.spice | two cfta, gm_q, core_lines, C1, C2 and the lead capacitor, drawn in layout/biquad_core.tcl |
| bias_dac | spice/bias_dac.spice | 5-bit binary-weighted PMOS mirror of repeated units, code inverters, vref, vcm and fixed legs (typed out by scripts/gen_bias_dac.py) |
| rectifier | spice/rectifier.spice | regulated current follower holding the input, then a class-AB current-mirror full-wave rectifier with sense units for the servo |
| servo | spice/servo.spice | offset servo: code-scheduled split of the sense currents, integrator, push-pull output pair and clamps (typed out by scripts/gen_servo.py) |
| pawl_biquad | spice/pawl_biquad.spice | the channel, with the ties of the spare outputs lp and bpq |

| pin | direction | function |
| --- | --- | --- |
| in | current in | signal input, held at the f-node level |
| vcm | out | replica of the f-node level, DC return of the source resistance |
| env | current out | envelope current into the accelerator's input mirror |
| iref | current in | PTAT reference pulled out of the pin, 4.42 nA at 27 C |
| code0 … code4 | in | static binary code, f0 = code × 250 Hz |
| lp, bpq | current out | spare outputs, held by 3.4 nA class-A ties |
| vdd, vss | supply | 1.62 to 1.98 V |

The bench reference is Iref0·(T + 273.15)/300.15. Iref0 was sized at tt with the ac bench at code 4, taking f0 as proportional to the bias: 4.36 nA read 972 Hz, and after the last change to the rectifier 4.49 nA read 1015 Hz, so Iref0 is fixed at 4.42 nA, which reads 1000.2 Hz. The channel bench prints iref_na at each corner (4.42 nA at tt, 4.03 nA at ss_cold and 5.05 nA at ff_hot), which shows that the reference follows the corner's temperature.

## Use

- `make layout` draws the core in Magic and writes build/layout/biquad_core.gds. `make typ` and `make check` run it first.
- `make typ` runs the ac and channel benches at tt and prints f0, Q and the envelope.
- `make check` runs the tests of the measurement code and `signoff run` on every configuration in signoff/, then prints signoff/pending. It fails on SIGNOFF FAIL or ERROR.
- `make block DECK=bench/blocks/rectifier.sp CORNER=ss_cold` runs one block bench outside signoff.

The project needs ngspice, Magic, the SKY130 kit under $PDK_ROOT, python3 with numpy and pytest, and `signoff`, the sign-off command of this machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Documents

- doc/design_review.rst: the review of the plan and the test or run that covers each finding.
- doc/failures.rst: design failures met, with cause and fix.
- doc/layout.png: the drawn core, from `$PYTHON_EXE scripts/layout_png.py` after `make layout`.
- doc/servo.rst: the offset servo's design note, with its figures at tt.
