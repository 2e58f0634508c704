# pawl_biquad

pawl_biquad is one untrimmed band-pass channel of the analog feature-extraction front end of an always-on keyword-spotting accelerator. It carries the two-CFTA current-mode biquad (Walde and Ahmad, "Realization of a New Current Mode Second-Order Biquad Using Two Current Follower Transconductance Amplifiers (CFTAs)", Figure 2) to SKY130 in weak inversion. A current input is filtered at f0 = code × 250 Hz with Q = 2, a class-AB current-mirror rectifier turns the band-pass current into an envelope current for the accelerator's input mirror, and a slow servo nulls the DC current into the rectifier, so that silence reads as the rectifier's small pedestal and not as the filter's offset. The channel runs from 1.8 V (1.62 to 1.98 V, 0 to 70 C) and draws 100.4 nA at code 4 and tt (run C). The filter core is drawn in Magic and every channel figure below is simulated on its extraction.

```
   in (f1) ──►[CF1]── z1 ─┬─ C1 10 pF
               ▲          ├─ gm_q x- (G1 = gm/2, to vref)       z1 ──┤├── f2  lead 1.4 pF
               │          └─►[OTA1] x+ ──► f2 ──►[CF2]── z2 ─┬─ C2 10 pF
               │                                             └─►[OTA2]
               └──────────────────────────── x- ◄──────────────────┘
   gm_q x+ ──► bp ──►[rectifier]──► env ──► accelerator input mirror
               ▲          │ sense_pos, sense_neg (signed current at the class-AB stage)
               └─[servo]◄─┘  integrator 1.2 pF, range about ±(0.4 + 0.09·code) nA
                  ▲   ▲
                  │   └── hold ◄──[overload]◄── in (f1 leaving its level: CF1 has run out)
                  └────── park (code 0: integrator held at vref, env pulled to vss)
   iref, code[4:0] ──►[bias_dac]──► ibias = code·Iref/4 ──► every core current (tails, followers), servo,
                                 │                         rectifier class-A above code 5, overload
                                 ──► vref, vcm, spare-output ties, rectifier and servo fixed legs (off at code 0)
```

With gm1 = gm2 = gm and C1 = C2 = C we have f0 = gm/(2πC) and Q = gm/G1, and in weak inversion gm = I_B/(2nV_T). Q is the tail ratio of OTA and gm_q (two vbp units against one). Every core current, the follower's class-A legs and aux amp included, is a copy of the one code-scaled current from the DAC, so the follower bandwidth follows f0 and Q holds from code 1 to 31. The servo's corner follows code up to code 4 and holds above.

## Results

Run C is the run of .ci/run on a clean clone with shared/ beside it, at the commit that added the full-scale table (2026-12-25, 1040 s on 8 cores, rc 0). Its `signoff run signoff/pawl_biquad.toml` ended SIGNOFF PASS (29 of 29 rows, 2 of 2 faults), and the table is typed out of that run's spec/values.csv by `scripts/results_table.py --runs C`. The model column comes from the model bench of the same run, whose parameters come from block decks at each corner (doc/datasheet.md, Model). No `--schematic` run was made for this step, so the schematic column is empty. "extracted core" means that biquad_core is its Magic extraction (capacitance only) while bias_dac, rectifier, servo and overload are schematics with junction areas and estimated wire loads; the follower loop bench is a schematic row with loads taken from the extraction. tt is 1.8 V and 27 C, the corners are ss_cold (ss, 1.62 V, 0 C, high res and cap) and ff_hot (ff, 1.98 V, 70 C, low res and cap), and mismatch rows run fixed seeds at tt. Where a row sweeps a code, the tt column gives one figure for each code.

| row | limit | source | tt | worst (where) | schematic tt, worst | model tt, worst | status | run |
|---|---|---|---|---|---|---|---|---|
| f0 | ≥ 750 and ≤ 1250 Hz | extracted core | 930.1 | 797.2 (ss_cold) |  | 929.1, 796.7 (ss_cold) | met | C |
| q | ≥ 1.7 and ≤ 2.4 | extracted core | 2.107 | 2.181 (ff_hot) |  | 2.111, 2.181 (ff_hot) | met | C |
| q_mismatch | ≥ 1.7 and ≤ 2.4 | extracted core |  | 2.302 (tt sample 18) |  |  | met | C |
| f0_ratio | ≥ 7 and ≤ 9 | extracted core | 7.566 | 7.405 (ss_cold) |  |  | met | C |
| f0_ratio_mismatch | ≥ 7 and ≤ 9 | extracted core |  | 7.495 (tt sample 4) |  |  | met | C |
| thd | ≤ -30 dB | extracted core | -35.43 | -34.4 (ss_cold) |  |  | met | C |
| thd_mismatch | ≤ -30 dB | extracted core |  | -32.84 (tt sample 8) |  |  | met | C |
| dynamic_range | ≥ 36 dB | extracted core | 40.11 | 39.22 (ff_hot) |  | 40.08, 39.2 (ff_hot) | met | C |
| dynamic_range_stretch | ≥ 42 dB | extracted core | 40.11 | 39.22 (ff_hot) |  | 40.08, 39.2 (ff_hot) | unmet (stretch) | C |
| follower_pm | ≥ 50 deg | schematic | 59.08 | 58.92 (ss_cold) |  |  | met | C |
| supply_current | ≤ 140 nA | extracted core | 100.4 | 100.4 (tt) |  |  | met | C |
| channel_typ | ≥ 0.48 and ≤ 0.8 nA | extracted core | 0.6446 | 0.6446 (tt) |  |  | met | C |
| channel_rejection | ≥ 12 dB | extracted core | 19.09 | 18.58 (ss_cold) |  |  | met | C |
| rectifier_stretch | ≥ 0.85 and ≤ 1.15 | extracted core | 1.004 | 1.005 (ss_cold) |  |  | met (stretch) | C |
| startup | ≤ 20 ms | extracted core | 14.27 | 17.66 (ss_cold) |  |  | met | C |
| model_f0 | ≤ 5 % | model | 0.1008 | 0.5327 (ff_hot) |  |  | met | C |
| q_code1 | ≥ 1.7 and ≤ 2.4 | extracted core | 2.091 | 2.156 (ff_hot) |  |  | met | C |
| q_code16 | ≥ 1.7 and ≤ 2.4 | extracted core | 2.189 | 2.294 (ff_hot) |  |  | met | C |
| q_code31 | ≥ 1.7 and ≤ 2.4 | extracted core | 2.223 | 2.36 (ff_hot) |  |  | met | C |
| idle_envelope | ≤ 25 pA | extracted core | 12, 11.99 | 18.79 (ff_hot code=31) |  |  | met | C |
| idle_envelope_mismatch | ≤ 25 pA | extracted core |  | 14.09 (tt code=4 sample 9) |  |  | met | C |
| small_step | ≥ 50.96 and ≤ 76.44 pA | extracted core | 64.8, 59.01 | 57.72 (ss_cold code=31) |  |  | met | C |
| small_step_mismatch | ≥ 50.96 and ≤ 76.44 pA | extracted core |  | 54.52 (tt code=31 sample 10) |  |  | met | C |
| servo_pm | ≥ 50 deg | extracted core | 85.16, 75.86, 76.97 | 74.36 (ff_hot code=4) |  |  | met | C |
| thd_code31 | ≤ -30 dB | extracted core | -33.78 | -33.61 (ss_cold code=31 ipk=7.75n) |  |  | met | C |
| rectifier_pm | ≥ 50 deg | extracted core | 63.63, 63.44, 78.69 | 63.07 (ff_hot code=4) |  |  | met | C |
| idle_code0 | ≤ 5 pA | extracted core | 6.678e-07 | 0.0001528 (ff_hot) |  |  | met | C |
| supply_code0 | ≤ 3 nA | extracted core | 0.5609 | 1.087 (ff_hot) |  |  | met | C |
| wake | ≤ 20 ms | extracted core | 7.848 | 9.478 (ss_cold) |  |  | met | C |
| envelope_monotonic | ≥ 1 | extracted core | 1.103, 1.121, 3.154 | 1.087 (ss_cold code=1) |  |  | met | C |
| burst_recovery | ≤ 10 periods | extracted core | 4.142, 4.347 | 5.096 (ff_hot code=4) |  |  | met | C |

Rows from q_code1 down are the project's own. The same run read 1.018 nA peak reaching the input for a 1 nA source and 0.98 mV of ripple on vcm at tt. biquad_core alone (signoff/biquad_core.toml) ended SIGNOFF PASS in run C: DRC, LVS, core_q (2.100, 2.043, 2.168 at tt, ss_cold, ff_hot) and its planted fault. signoff/channel_crossings.toml holds the two crossings where the rectifier's input follower once oscillated (the MIM low, 0 C, 1.62 V, with ss and with ff transistors) and ended SIGNOFF PASS in run C: envelope 0.657 nA at both, rectifier ratio 1.005 and 1.006, follower margin 60.2 and 61.6 degrees. Open items, with their reasons, are in signoff/pending.

The model predicts f0 at code 4 within 0.10% at tt and 0.53% at ff_hot of the extracted transistors (run C), and over all 31 codes at tt within 0.28% in f0 and 0.54% in Q (`make sweep` in run C, doc/sweep_tt.csv). The tables at ss_cold and ff_hot (doc/sweep_ss_cold.csv, doc/sweep_ff_hot.csv) are from the netlists before this step and were not run again.

f0 on the extraction reads about 5% below the schematic (earlier runs: 931 against 984 Hz at tt), mainly because Magic counts the metal4 over each MIM plate as capacitance to the metal3 below, although the capacitor's own plate lies between them (design failures, Layout). No row fails from it.

The crossings of the ranges are recorded in doc/crossings.rst, with every row met at each crossing in the run of this step. The code-1 run over the seeds there is from the netlists before this step.

### Input full scale

The input peak at f0 for -30 dB THD of the current into the rectifier, at tt, from `make fullscale` on 2026-12-25 (doc/fullscale_tt.csv, every code's THD against input peak):

| code | f0 | input peak for -30 dB THD |
|---|---|---|
| 1 | 250 Hz | 0.37 nA |
| 2 | 500 Hz | 0.73 nA |
| 4 | 1 kHz | 1.42 nA |
| 8 | 2 kHz | 2.84 nA |
| 16 | 4 kHz | 5.47 nA |
| 24 | 6 kHz | 7.92 nA |
| 31 | 7.75 kHz | 10.0 nA |

Full scale follows the tails, about 0.35 nA a code step. Up to code 4 the core's first follower runs out first (its class-A sink is one unit of the code-scaled line). Above code 5 the rectifier's class-A legs carry three times the excess of code × Iu/5 over the fixed unit, so the rectifier no longer limits, and the row thd_code31 holds 7.75 nA at code 31 at every corner.

### Limits of use

- The code is static. After a change from code 31 to code 1 while running, with no input, the envelope reads 770 pA 1 ms after the change, 47 pA after 5 ms and 14.7 pA after 10 ms, and the servo is back within 5 pA of its null after 20.7 ms (codechange bench of bench/crossings.toml at tt, outside CI).
- At code 0 the channel parks. env is pulled to vss, the servo's integrator is held at vref, the ties and irect are off, and the channel's own supply falls to about 1 nA at ff_hot. The reference current still flows, so a bank must gate a parked channel's share. After the code returns to 4 the channel settles within the startup limit (row wake). The servo's design note (Code 0) gives the details. A wake to codes other than 4 is not simulated.
- Above about 0.47 nA at code 1 and 1.9 nA at code 4 the core's first follower runs out, and the overload flag holds the servo from a quarter period after the trip until about three 2Q/ω0 after the last one. After a loud burst the envelope returns below 25 pA within 4 to 6 periods of f0 at codes 1 and 4 (row burst_recovery). At code 1 and 10 nA the core stops ringing and bp carries a steady current of about -0.4 nA, which the envelope reads.
- The servo weighs the two halves of a tone unequally, more so above code 4 (design review, V1), so a loud tone moves its null. At code 31 and tt, 20 periods of 3 nA move it by 558 pA, and the envelope takes 41 periods of f0 (6.1 ms) to fall below 25 pA (burst bench at code 31 with 80 periods after the burst, outside the rows). The envelope still rises with the input: stepping code 31 through 0.3, 0.9, 3, 9 and 30 nA reads 0.16, 0.57, 2.07, 6.01 and 11.2 nA (overload bench with scale = 3 at tt, outside the rows).

## Layout

The core is drawn by layout/biquad_core.tcl from the kit's device generators, and `make layout` writes it to build/layout/biquad_core.gds. It holds 94 MOS devices and 15 MIM units in 51,321 um² (doc/layout.png, drawn by scripts/layout_png.py).

- C1 and C2 are one array of twelve 30 x 27.5 um units, point-symmetric so that both centroids fall on the array's centre. The lead capacitor (26.5 um square, set at the top of the script) and the two compensation capacitors sit along its lower edge.
- The OTA pairs are ABBA with end dummies, each device as four 20 um stripes. gm_q's devices are two 40 um fingers each, also ABBA. Every pair has an n-well of its own on its tail node.
- Each follower's class-A source and sink units sit between the bias-line reference units they copy.
- gm_q, each OTA, each follower and the bias lines have a p-tap ring of their own on vss, the only net that taps the substrate.
- The devices stand in rows with a metal3 track for each net over its row. Ports and bias lines run on metal4 trunks beside the rows, and z1 and z2 on metal5 spines that also feed the array.

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and its extraction carries 3586 fF of wiring. The planted fault tests/faults/layout_cross_coupling.patch exchanges the drains of one half of gm_q's pair, and LVS catches it. signoff/biquad_core.toml holds these checks and the row core_q, which reads 2.100 at tt, 2.043 at ss_cold and 2.168 at ff_hot on the extracted core, in the run of `signoff run signoff/biquad_core.toml` on 2026-12-25 that ended SIGNOFF PASS.

## Changes from the plan

- Every core current, the follower's class-A legs and aux amp included, is mirrored from the one code-scaled DAC current. With a fixed follower bias, Q would rise towards code 31.
- The mirror nodes sit at 20 to 30 f0, not 100 f0, because the matching areas add gate capacitance. A 1.41 pF lead capacitor from z1 to f2 cancels their lag at every code.
- The pair tails pull vref through the gate capacitance of the inn devices, so the core sinks 2 I_B from vref and the DAC's follower is sized for it. Without this Q read 2.35 at tt.
- The pfet pairs are W = 80, L = 1 um. The pfet's slope factor rises with current at these levels, and narrower or longer pairs gave f0(16)/f0(2) below 7 at ss_cold.
- The rectifier has a regulated current follower at its input. Without it the class-AB input jumped 0.3 V at each zero crossing, and the bp net's capacitance took enough charge to miss the THD limit.
- The offset servo splits its sense currents ahead of the integrator, in the ratio of a gain current to the range current, instead of scaling a gain stage after it. Any static stage between the integrator and the output pair ties the transconductance to the range, because the integrator's window stays a few nU_T wide.
- The rectifier's class-AB stage has a sense unit beside each input device for the servo, the replica stack is doubled to keep the pedestal, and each half-wave mirror has a second output side to restore the signal that the sense units take. The positive half's nfet mirror is 1/8 long, because a 4/2 mirror leaked 2.8 times the quiescent current at ff_hot.
- Above code 5 the rectifier's class-A legs carry three times the excess of code × Iu/5 over the fixed unit Iu, from added units, so full scale follows the tails to code 31. The aux amp stays on the fixed leg, because its scaled current lifted the input until the common-gate device ran out of drain voltage at ff, 1.62 V and 70 C.
- The rectifier's aux input device is 10 µm² instead of 80 µm². Its gate was most of bp's capacitance, which set the second pole of the rectifier's follower loop, and the loop oscillated near 20 kHz at the crossings with the MIM low, 0 C and 1.62 V.
- Code 0 parks the channel warm: the spare-output ties and irect are opened, the vref ladder runs at a quarter, the servo's integrator is held at vref and env is pulled to vss. vref and vcas stay up so that the wake is a small-signal settling.
- The overload flag watches f1 leave its regulated level with a small replica of CF1's aux input device, outside the drawn core, rather than a copy of CF1's common-gate current inside it. Its hold starts a quarter period after the trip, because CF1 runs out at the top of the integrator's ripple.

## Blocks

| block | file | contents |
| --- | --- | --- |
| cf | spice/cf.spice | common-gate follower with its regulated-cascode loop and compensation capacitor |
| ota | spice/ota.spice | PMOS-input pair, diode loads, cascoded turnarounds, x+ and x- outputs |
| cfta | spice/cfta.spice | cf driving ota |
| gm_q | spice/gm_q.spice | the grounded conductance G1 with its cascoded copy output bp |
| core_lines | spice/core_lines.spice | the core's bias-line references (vbn, vbp, vbpc, vbnc) and the vref load, shared with the loop bench |
| biquad_core | spice/biquad_core.spice | two cfta, gm_q, core_lines, C1, C2 and the lead capacitor, drawn in layout/biquad_core.tcl |
| bias_dac | spice/bias_dac.spice | 5-bit binary-weighted PMOS mirror of repeated units, code inverters, vref, vcm, fixed legs and the code-0 decode that parks them (typed out by scripts/gen_bias_dac.py) |
| rectifier | spice/rectifier.spice | regulated current follower holding the input, whose class-A legs follow the code above code 5, then a class-AB current-mirror full-wave rectifier with sense units for the servo; its follower loop is closed outside the cell (a to g) so that a testbench can open it |
| servo | spice/servo.spice | offset servo: code-scheduled split of the sense currents, integrator, push-pull output pair, clamps, the park switch on the integrator and the hold switches on the gain current (typed out by scripts/gen_servo.py) |
| overload | spice/overload.spice | flag of CF1 running out, from a replica of its aux input device on f1, that holds the servo's integrator from a quarter period after the trip until about three 2Q/ω0 after the last one |
| pawl_biquad | spice/pawl_biquad.spice | the channel, with the ties of the spare outputs lp and bpq and the clamp that pulls env to vss at code 0 |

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

- `make typ` runs the ac and channel benches at tt and prints f0, Q and the envelope.
- `make check` runs the tests of the measurement code and the model, `signoff run` on every configuration in signoff/, prints signoff/pending, and then runs the sweep at tt. It fails on SIGNOFF FAIL or ERROR, or when the sweep cannot run. CI calls it. On 8 cores .ci/run took 1040 s on a clean clone on 2026-12-25 (run C), SIGNOFF PASS on all three configurations.
- `make layout` draws the core in Magic and writes build/layout/biquad_core.gds. `make typ`, `make check` and the runs below build it first.
- `make crossings` and `make code1` run the benches at the crossings of the ranges (the channel, thd and rectifier_loop benches among them) and the channel at code 1 over the seeds (doc/crossings.rst), outside CI. The crossings where the rectifier's follower once oscillated are kept in CI as signoff/channel_crossings.toml.
- `make sweep` runs the channel's .ac at all 31 codes on the extracted core beside the model at the same corner and writes doc/sweep_tt.csv. `make sweep CORNER=ss_cold` and `CORNER=ff_hot` write the other corners' tables, outside CI. A code where the two differ by more than 5% in f0 or 10% in Q is printed, and the datasheet gives its cause.
- `make datasheet` runs the sweep, the envelope against input peak and the noise spectrum at tt, and draws the datasheet's plots into doc/ (needs matplotlib, outside CI).
- `make fullscale` finds the input peak for -30 dB THD at codes 1, 2, 4, 8, 16, 24 and 31 (doc/fullscale_tt.csv), outside CI.
- `make block BENCH=rectifier CORNER=ss_cold` runs one bench of bench/crossings.toml at one corner through `signoff sim`, which writes the corner's header and netlist.

The project needs ngspice, Magic, the SKY130 kit under $PDK_ROOT, python3 with numpy and pytest (matplotlib for the plots), and `signoff`, the sign-off command of this machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Documents

- doc/datasheet.md: the datasheet, with the model, the sweep against code, the plots and the changes from the two-CFTA circuit.
- doc/design_review.rst: the reviews of the plan, of the servo as built, of the landing and of the code range, off state and overload as built, and the test or run that covers each finding.
- doc/failures.rst: design failures met, with cause and fix.
- doc/servo.rst: the offset servo's design note.
- doc/crossings.rst: the crossings of the ranges and the code-1 run over the seeds.
- doc/layout.png: the drawn core, from `$PYTHON_EXE scripts/layout_png.py` after `make layout`.
