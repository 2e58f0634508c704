# pawl_biquad

pawl_biquad is one untrimmed band-pass channel of the analog feature-extraction front end of an always-on keyword-spotting accelerator. It carries the two-CFTA current-mode biquad (Walde and Ahmad, "Realization of a New Current Mode Second-Order Biquad Using Two Current Follower Transconductance Amplifiers (CFTAs)", Figure 2) to SKY130 in weak inversion. A current input is filtered at f0 = code × 250 Hz with Q = 2, a class-AB current-mirror rectifier turns the band-pass current into an envelope current for the accelerator's input mirror, and a slow servo nulls the DC current into the rectifier, so that silence reads as the rectifier's small pedestal and not as the filter's offset. The channel runs from 1.8 V (1.62 to 1.98 V, 0 to 70 C) and draws 100.6 nA at code 4 and tt (run D). The filter core and the rectifier are drawn in Magic, and every channel figure below is simulated on their extractions.

```
   in (f1) ──►[CF1]── z1 ─┬─ C1 10 pF
               ▲          ├─ gm_q x- (G1 = gm/2, to vref)       z1 ──┤├── f2  lead 1.5 pF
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

Run D is the run of .ci/run on a clean clone with shared/ beside it, at the commit that carried the gm_q fault over to the redrawn core (2026-12-25, 931 s on 8 cores, rc 0; a lone run of the ac bench at tt took 13.5 s on the same machine). Its `signoff run signoff/pawl_biquad.toml` ended SIGNOFF PASS (29 of 29 rows, 2 of 2 faults), and the table is typed out of that run's spec/values.csv by `scripts/results_table.py --runs D E`. Run E is `signoff sim signoff/pawl_biquad.toml ac --schematic` at the three corners on the same commit, which fills the schematic column for f0 and Q; no other row was run on the schematic for this step. The model column comes from the model bench of run D, whose parameters come from block decks at each corner (doc/datasheet.md, Model). "extracted core and rectifier" means that biquad_core and rectifier are their Magic extractions (capacitance only) while bias_dac, servo and overload are schematics with junction areas and estimated wire loads; the follower loop bench is a schematic row with loads taken from the core's extraction. tt is 1.8 V and 27 C, the corners are ss_cold (ss, 1.62 V, 0 C, high res and cap) and ff_hot (ff, 1.98 V, 70 C, low res and cap), and mismatch rows run fixed seeds at tt. Where a row sweeps a code, the tt column gives one figure for each code.

| row | limit | source | tt | worst (where) | schematic tt, worst | model tt, worst | status | run |
|---|---|---|---|---|---|---|---|---|
| f0 | ≥ 750 and ≤ 1250 Hz | extracted core and rectifier | 967.3 | 824.4 (ss_cold) | 979.8, 834.9 (ss_cold) | 967.7, 824.8 (ss_cold) | met | D, E |
| q | ≥ 1.7 and ≤ 2.4 | extracted core and rectifier | 2.066 | 2.14 (ff_hot) | 2.037, 1.991 (ss_cold) | 2.076, 2.15 (ff_hot) | met | D, E |
| q_mismatch | ≥ 1.7 and ≤ 2.4 | extracted core and rectifier |  | 2.207 (tt sample 5) |  |  | met | D |
| f0_ratio | ≥ 7 and ≤ 9 | extracted core and rectifier | 7.583 | 7.42 (ss_cold) |  |  | met | D |
| f0_ratio_mismatch | ≥ 7 and ≤ 9 | extracted core and rectifier |  | 7.497 (tt sample 3) |  |  | met | D |
| thd | ≤ -30 dB | extracted core and rectifier | -35.65 | -34.64 (ss_cold) |  |  | met | D |
| thd_mismatch | ≤ -30 dB | extracted core and rectifier |  | -32.76 (tt sample 2) |  |  | met | D |
| dynamic_range | ≥ 36 dB | extracted core and rectifier | 39.8 | 38.92 (ff_hot) |  | 39.81, 38.94 (ff_hot) | met | D |
| dynamic_range_stretch | ≥ 42 dB | extracted core and rectifier | 39.8 | 38.92 (ff_hot) |  | 39.81, 38.94 (ff_hot) | unmet (stretch) | D |
| follower_pm | ≥ 50 deg | schematic | 56.61 | 56.58 (ss_cold) |  |  | met | D |
| supply_current | ≤ 140 nA | extracted core and rectifier | 100.6 | 100.6 (tt) |  |  | met | D |
| channel_typ | ≥ 0.48 and ≤ 0.8 nA | extracted core and rectifier | 0.6326 | 0.6326 (tt) |  |  | met | D |
| channel_rejection | ≥ 12 dB | extracted core and rectifier | 19.26 | 18.66 (ss_cold) |  |  | met | D |
| rectifier_stretch | ≥ 0.85 and ≤ 1.15 | extracted core and rectifier | 1.002 | 1.003 (ss_cold) |  |  | met (stretch) | D |
| startup | ≤ 20 ms | extracted core and rectifier | 13.55 | 16.95 (ss_cold) |  |  | met | D |
| model_f0 | ≤ 5 % | model | 0.04029 | 0.3724 (ff_hot) |  |  | met | D |
| q_code1 | ≥ 1.7 and ≤ 2.4 | extracted core and rectifier | 2.057 | 2.12 (ff_hot) |  |  | met | D |
| q_code16 | ≥ 1.7 and ≤ 2.4 | extracted core and rectifier | 2.164 | 2.271 (ff_hot) |  |  | met | D |
| q_code31 | ≥ 1.7 and ≤ 2.4 | extracted core and rectifier | 2.2 | 2.338 (ff_hot) |  |  | met | D |
| idle_envelope | ≤ 25 pA | extracted core and rectifier | 12, 12 | 18.18 (ff_hot code=31) |  |  | met | D |
| idle_envelope_mismatch | ≤ 25 pA | extracted core and rectifier |  | 14.6 (tt code=4 sample 16) |  |  | met | D |
| small_step | ≥ 50.96 and ≤ 76.44 pA | extracted core and rectifier | 63.46, 56.7 | 56.2 (ss_cold code=31) |  |  | met | D |
| small_step_mismatch | ≥ 50.96 and ≤ 76.44 pA | extracted core and rectifier |  | 51.17 (tt code=31 sample 10) |  |  | met | D |
| servo_pm | ≥ 50 deg | extracted core and rectifier | 84.72, 74.79, 76.14 | 73.27 (ff_hot code=4) |  |  | met | D |
| thd_code31 | ≤ -30 dB | extracted core and rectifier | -34.3 | -34.15 (ss_cold code=31 ipk=7.75n) |  |  | met | D |
| rectifier_pm | ≥ 50 deg | extracted core and rectifier | 66.04, 65.81, 81.5 | 65.66 (ff_hot code=4) |  |  | met | D |
| idle_code0 | ≤ 5 pA | extracted core and rectifier | 5.2e-07 | 0.0001166 (ff_hot) |  |  | met | D |
| supply_code0 | ≤ 3 nA | extracted core and rectifier | 0.5609 | 1.075 (ff_hot) |  |  | met | D |
| wake | ≤ 20 ms | extracted core and rectifier | 7.8 | 9.382 (ss_cold) |  |  | met | D |
| envelope_monotonic | ≥ 1 | extracted core and rectifier | 1.106, 1.126, 3.172 | 1.088 (ss_cold code=1) |  |  | met | D |
| burst_recovery | ≤ 10 periods | extracted core and rectifier | 4.231, 4.273 | 6.548 (ff_hot code=4) |  |  | met | D |

Rows from q_code1 down are the project's own. The same run read 1.017 nA peak reaching the input for a 1 nA source and 0.88 mV of ripple on vcm at tt. The thinnest margins are small_step_mismatch (51.17 pA at code 31, sample 10, against 50.96 pA) and q_code31 at ff_hot (2.338 against 2.4).

The drawn cells alone ended SIGNOFF PASS in run D: biquad_core (signoff/biquad_core.toml) with DRC, LVS, core_q (2.068, 2.010, 2.138 at tt, ss_cold, ff_hot) and its planted fault, and the rectifier (signoff/rectifier.toml) with DRC, LVS and rectifier_ratio (0.993, 0.991, 0.995), the project's own row on the extracted rectifier's block bench. signoff/channel_crossings.toml holds the two crossings where the rectifier's input follower once oscillated (the MIM low, 0 C, 1.62 V, with ss and with ff transistors) and ended SIGNOFF PASS in run D: envelope 0.646 nA at both, rectifier ratio 1.002 and 1.004, follower margin 63.3 and 64.3 degrees. Open items, with their reasons, are in signoff/pending.

The model predicts f0 at code 4 within 0.04% at tt and ss_cold and 0.37% at ff_hot of the extracted transistors (run D), and over all 31 codes at tt within 0.11% in f0 and 0.91% in Q (`make sweep` in run D, doc/sweep_tt.csv). The tables at ss_cold and ff_hot (doc/sweep_ss_cold.csv, doc/sweep_ff_hot.csv) are from the netlists before the core was redrawn and were not run again.

f0 on the extraction reads 1.3% below the schematic at tt (967.3 against 979.8 Hz, runs D and E), from the wiring (164 fF on z1 and 121 fF on z2 in all). Of that, about 12.5 fF on each of z1 and z2 is metal4 over the MIM contact strips, which Magic counts as capacitance to the metal3 below although the capacitor's own plate lies between them (design failures, Layout).

The crossings of the ranges are recorded in doc/crossings.rst, with every row met at each of the eight crossings in a run of `make crossings` on the same commit as run D (455 s on 8 cores). The code-1 run over the seeds there is from the netlists before the redraw and was not repeated.

### Input full scale

The input peak at f0 for -30 dB THD of the current into the rectifier, at tt, from `make fullscale` on 2026-12-25 (doc/fullscale_tt.csv, every code's THD against input peak). The run was made on the netlists before the core was redrawn and the rectifier drawn, and was not repeated; thd at code 4 and thd_code31 moved by less than 0.6 dB between runs C and D.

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

The figures of this list that no row gives come from runs on the netlists before the core was redrawn and the rectifier drawn, and were not run again. The rows they name (wake, burst_recovery, envelope_monotonic) are met in run D.

- The code is static. After a change from code 31 to code 1 while running, with no input, the envelope reads 770 pA 1 ms after the change, 47 pA after 5 ms and 14.7 pA after 10 ms, and the servo is back within 5 pA of its null after 20.7 ms (codechange bench of bench/crossings.toml at tt, outside CI).
- At code 0 the channel parks. env is pulled to vss, the servo's integrator is held at vref, the ties and irect are off, and the channel's own supply falls to about 1 nA at ff_hot. The reference current still flows, so a bank must gate a parked channel's share. After the code returns to 4 the channel settles within the startup limit (row wake). The servo's design note (Code 0) gives the details. A wake to codes other than 4 is not simulated.
- Above about 0.47 nA at code 1 and 1.9 nA at code 4 the core's first follower runs out, and the overload flag holds the servo from a quarter period after the trip until about three 2Q/ω0 after the last one. After a loud burst the envelope returns below 25 pA within 4 to 7 periods of f0 at codes 1 and 4 (row burst_recovery, 6.55 at worst in run D). At code 1 and 10 nA the core stops ringing and bp carries a steady current of about -0.4 nA, which the envelope reads.
- The servo weighs the two halves of a tone unequally, more so above code 4 (design review, V1), so a loud tone moves its null. At code 31 and tt, 20 periods of 3 nA move it by 558 pA, and the envelope takes 41 periods of f0 (6.1 ms) to fall below 25 pA (burst bench at code 31 with 80 periods after the burst, outside the rows). The envelope still rises with the input: stepping code 31 through 0.3, 0.9, 3, 9 and 30 nA reads 0.16, 0.57, 2.07, 6.01 and 11.2 nA (overload bench with scale = 3 at tt, outside the rows).

## Layout

Each drawn cell is a Tcl script for Magic that places every device from the kit's generators and draws every wire at coordinates written in it, with a few drawing procedures shared in layout/draw.tcl. `make layout` writes build/layout/biquad_core.gds and build/layout/rectifier.gds, and doc/layout.png shows both at one scale (scripts/layout_png.py).

| cell | script | area | devices |
| --- | --- | --- | --- |
| biquad_core | layout/biquad_core.tcl | 30,423 µm² (141.75 x 214.6 µm) | 102 MOS of the schematic as 138 drawn gates (pair stripes and dummies), 15 MIM units |
| rectifier | layout/rectifier.tcl | 14,474 µm² (145.25 x 99.65 µm) | 128 MOS of the schematic as 149 drawn gates, 1 MIM unit |

In the core:

- C1 and C2 are one array of twelve 30 x 27.5 µm units, point-symmetric so that both centroids fall on the array's centre. The metal4 straps between the unit rows alternate between z1 and z2, so no strap passes the other net's units, and the core has no metal5.
- Each MIM plate carries metal4 only over a contact strip of 3% of its width (5% on the lead and compensation capacitors), because Magic counts metal4 over a plate as capacitance to the metal3 below, which silicon does not have. What the extraction still counts is about 12.5 fF on each of z1 and z2, 2.9 fF across the lead capacitor and 0.8 fF on each follower loop node.
- Each OTA is one tile with its pair ABBA in the middle on a well of its own on the tail node, each pair device as four 20 µm stripes with end dummies, and its mirror nodes inside the tile. gm_q's pair is ABBA in the same manner.
- The sixteen 6/15 halves of the vbn line stand in two rows of eight, each unit's second half at the mirror place through the centre, so the follower sinks and every other copy are common-centroid with the line's diode. The follower sources are common-centroid with the vbp diodes.
- The two follower loop nodes lie in rings of their own on either side of the lead capacitor, about 85 µm apart, and the extraction finds no capacitance between them.
- Every block has a p-tap ring on vss, the only net that taps the substrate.

In the rectifier, xcg_n and xsense_n are the two fingers of one device around their shared source on fol, and so are xcg_p and xsense_p. Each half-wave mirror has its input side between its two output sides, each main device beside its own cascode. The class-A sinks and sources sit around the diodes they copy, the excess units alternate so that each group shares one centroid, and the series stacks are multi-finger devices whose inner strips are the series nodes. fol carries 9.8 fF and in 40.1 fF, most of the latter inside the twelve excess sink units.

Both cells pass DRC (the kit's KLayout deck and Magic's full rules) and LVS. The planted fault tests/faults/layout_cross_coupling.patch exchanges the drains of one half of gm_q's pair, and LVS catches it. signoff/biquad_core.toml holds the core's checks, its fault and the row core_q, and signoff/rectifier.toml the rectifier's checks and the row rectifier_ratio, both on the extracted cell alone.

## Changes from the plan

- Every core current, the follower's class-A legs and aux amp included, is mirrored from the one code-scaled DAC current. With a fixed follower bias, Q would rise towards code 31.
- The mirror nodes sit at 20 to 30 f0, not 100 f0, because the matching areas add gate capacitance. A 1.52 pF lead capacitor from z1 to f2 cancels their lag at every code. It is sized on the extracted core, whose wiring on the mirror nodes adds lag that the schematic lacks.
- Each vbn unit of the core is two 6/15 halves, so that the follower sinks and every other copy on the line are drawn common-centroid with the line's diode at the same area.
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
| rectifier | spice/rectifier.spice | drawn in layout/rectifier.tcl: regulated current follower holding the input, whose class-A legs follow the code above code 5, then a class-AB current-mirror full-wave rectifier with sense units for the servo; its follower loop is closed outside the cell (a to g) so that a testbench can open it |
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
- `make check` runs the tests of the measurement code and the model, `signoff run` on every configuration in signoff/, prints signoff/pending, and then runs the sweep at tt. It fails on SIGNOFF FAIL or ERROR, or when the sweep cannot run. CI calls it. On 8 cores .ci/run took 931 s on a clean clone on 2026-12-25 (run D), SIGNOFF PASS on all four configurations (biquad_core, rectifier, channel_crossings, pawl_biquad).
- `make layout` draws the core and the rectifier in Magic and writes build/layout/biquad_core.gds and build/layout/rectifier.gds (`make layout CELLS=rectifier` draws one). `make typ`, `make check` and the runs below build them first.
- `make crossings` and `make code1` run the benches at the crossings of the ranges (the channel, thd and rectifier_loop benches among them) and the channel at code 1 over the seeds (doc/crossings.rst), outside CI. The crossings where the rectifier's follower once oscillated are kept in CI as signoff/channel_crossings.toml.
- `make sweep` runs the channel's .ac at all 31 codes on the extracted core and rectifier beside the model at the same corner and writes doc/sweep_tt.csv. `make sweep CORNER=ss_cold` and `CORNER=ff_hot` write the other corners' tables, outside CI. A code where the two differ by more than 5% in f0 or 10% in Q is printed, and the datasheet gives its cause.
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
- doc/layout.png: the drawn core (left) and rectifier (right) at one scale, from `$PYTHON_EXE scripts/layout_png.py` after `make layout`.
