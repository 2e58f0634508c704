# pawl_biquad datasheet

pawl_biquad is one band-pass channel of an analog feature-extraction front end for an always-on keyword-spotting accelerator, in SKY130 at transistor level. A current input is filtered by a current-mode biquad at f0 = code × 250 Hz with Q = 2, a class-AB current-mirror rectifier turns the band-pass current into an envelope current, and an offset servo nulls the DC current into the rectifier. The channel is untrimmed, draws 100.6 nA at code 4 from 1.8 V (run D), and its filter core (30,423 µm²) and rectifier (14,474 µm²) are drawn in Magic. It is meant to be repeated sixteen times in a bank that shares one bias mirror.

The filter is the two-CFTA biquad of Walde and Ahmad ("Realization of a New Current Mode Second-Order Biquad Using Two Current Follower Transconductance Amplifiers (CFTAs)"), with two grounded capacitors and a grounded conductance, so that

    f0 = sqrt(gm1 gm2 / (C1 C2)) / 2π        Q = sqrt(gm1 gm2 C1 / C2) / G1

With C1 = C2 = 10 pF and gm1 = gm2 = gm this is f0 = gm / 2πC and Q = gm / G1. Every transconductor runs in weak inversion, so gm = I_B / (2 n V_T), and every core current is a copy of one code-scaled current from a 5-bit DAC.

![band-pass response](bandpass.png)

## Pins

| pin | direction | function |
| --- | --- | --- |
| in | current in | signal input, held at the f-node level |
| vcm | out | replica of the f-node level, the DC return of the source resistance |
| env | current out | envelope current into the accelerator's input mirror |
| iref | current in | PTAT reference current, pulled out of the pin |
| code0 … code4 | in | static binary code, f0 = code × 250 Hz |
| lp, bpq | current out | spare outputs of the core, held by 3.4 nA class-A ties |
| vdd, vss | supply | |

## Operating conditions

| parameter | condition |
| --- | --- |
| supply | 1.62 to 1.98 V, 1.8 V typical |
| temperature | 0 to 70 C |
| reference | Iref0 · (T + 273.15) / 300.15 out of iref, Iref0 = 4.42 nA |
| code | 1 to 31, static; 0 parks the channel |
| signal source | sine current with 1 pF to vss and 100 MΩ from in to vcm |
| envelope load | diode-connected nfet_01v8, W = 2 µm, L = 2 µm |
| corners | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistance and capacitance), ff_hot (ff, 1.98 V, 70 C, low resistance and capacitance) |

The supply current without the reference at tt is 0.56 nA at code 0 (wake bench) and 100.6 nA at code 4 (supply bench), both in run D. At code 1 and code 31 it read 37.8 and 677 nA (supply bench through `signoff sim` on the netlists before the core was redrawn, not run again).

Iref0 was sized once at tt on the schematic so that code 4 gives 1 kHz, and then kept fixed. The extracted core and rectifier read 967 Hz at tt, which is inside the ±25% of the f0 row (see Layout).

## Results

All rows are at code 4 unless a code is named. The channel figures come from run D, the run of .ci/run on a clean clone on 2026-12-25 whose `signoff run signoff/pawl_biquad.toml` ended SIGNOFF PASS, in which biquad_core and rectifier are their Magic extractions (capacitance only) and bias_dac, servo and overload are schematics with junction areas and estimated wire loads. The schematic column holds f0 and Q from run E, `signoff sim signoff/pawl_biquad.toml ac --schematic` at the three corners on the same commit. The model column is the model bench of run D at each corner, whose parameters come from block decks and never from the channel. Mismatch rows run 20 fixed seeds at tt (10 for thd). The table is typed out by `scripts/results_table.py --runs D E`.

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

The stretch row for 42 dB of dynamic range is unmet (38.9 dB at ff_hot). gm_q's output sink, its turnarounds and the diode loads lead the noise, and the rectifier holds its input, so all of their noise current reaches it. A stretch row gates nothing, and the row stays on the pending list with this figure.

biquad_core alone passes `signoff run signoff/biquad_core.toml` in run D: DRC with the kit's KLayout deck and Magic's rules, LVS against spice/biquad_core.spice, and core_q at 2.068 (tt), 2.010 (ss_cold) and 2.138 (ff_hot). The rectifier alone passes `signoff run signoff/rectifier.toml` in run D: DRC, LVS against spice/rectifier.spice, and rectifier_ratio at 0.993, 0.991 and 0.995 on its block bench. signoff/channel_crossings.toml passes in run D at the two crossings where the rectifier's input follower once oscillated (envelope 0.646 nA, rectifier ratio 1.002 and 1.004, margin 63.3 and 64.3 degrees).

## Tuning and Q

![f0 and Q against code](tuning.png)

f0 follows code from 254 Hz at code 1 to 7.02 kHz at code 31 at tt, and Q stays between 2.05 and 2.20 at tt over all 31 codes (doc/sweep_tt.csv, `make sweep` in run D). At the corners Q stays between 2.01 and 2.34 at the codes of the rows (q, q_code1, q_code16, q_code31 in run D). The sweep is `make sweep`, which runs the channel's .ac on the extracted core and rectifier at all 31 codes beside the model at the same corner. doc/sweep_ss_cold.csv and doc/sweep_ff_hot.csv come from `make sweep CORNER=ss_cold` and `CORNER=ff_hot`, outside CI, on the netlists before the core was redrawn, and were not run again.

| corner | worst f0 error of the model | worst Q error of the model |
| --- | --- | --- |
| tt (run D) | -0.11% (code 11) | 0.91% (code 9) |
| ss_cold (before the redraw) | -0.27% (code 23) | 0.56% (code 12) |
| ff_hot (before the redraw) | -1.70% (code 1) | 0.44% (code 5) |

No code differs by more than 5% in f0 or 10% in Q. The largest error is at code 1 at ff_hot, where the model's response is the transistors' shifted down in frequency by 1.7% at the same peak gain, which is an error of about 3.4% in gm1 gm2 / C1 C2. The servo accounts for 0.2% of it in the model. The rest has not been traced to a block.

## Envelope

![envelope against input](envelope.png)

The envelope at f0 is 0.633 nA for a 1 nA peak at tt, against 2/π = 0.637 nA, and the rectifier's mean output is 1.003 of 2/π of the peak of its input current at the worst corner. With no input the envelope is the class-AB pedestal with the servo's residual, at most 18.2 pA over the corners (ff_hot, code 31) and 14.6 pA over the seeds. A step from a 0.1 to a 0.2 nA tone reads 56.2 to 66.1 pA over the corners and down to 51.2 pA over the seeds (code 31, sample 10, against the row's 50.96 pA), against 63.7 pA for an ideal full-wave rectifier (run D). The step at code 31 reads 56.7 pA at tt against 63.5 pA at code 4, because at 7.75 kHz part of a 0.1 nA tone goes into charging the crossover node fol and the envelope's mirror gates. It read 59.0 pA in the last sign-off run before the redraw, with the rectifier's estimated loads (3 fF on each mirror gate), and the rectifier's extraction puts 18 to 21 fF of wiring on neg, pos and turn. No run has separated that cause from the core's redraw.

The model's envelope is the rectifier's block bench (envelope against peak and frequency, pedestal included) driven by the model's band-pass gain. From 0.05 to 1 nA it is within 7% of the transistors at codes 4 and 31 (run of `make datasheet` on 2026-12-25 on the netlists before the core was redrawn and the rectifier drawn, not run again; the plots of this datasheet come from that run). Above that the filter itself compresses, which the model leaves out, and at 2 nA it reads 13% high at code 4. At code 31 the transistors' envelope rises faster than the input above 1.5 nA (1.66 nA at a 2 nA peak and 2.82 nA at 3 nA), far above that code's full scale.

## Noise and dynamic range

![output noise](noise.png)

The output noise is integrated from 100 Hz to 20 kHz and referred to the input by the peak band-pass gain. The dynamic range against a 1 nA peak is 39.8 dB at tt and 38.9 dB at ff_hot on the extracted core and rectifier, and the model predicts 39.8 and 38.9 dB (run D) from the blocks' noise densities.

## Input full scale

![full scale against code](fullscale.png)

The input peak at f0 for -30 dB THD of the current into the rectifier, from `make fullscale` at tt on 2026-12-25 (doc/fullscale_tt.csv), on the netlists before the core was redrawn and the rectifier drawn, not run again. The plot above was drawn from the table before the rectifier's legs followed the code and has not been drawn again.

| code | f0 | input peak for -30 dB THD |
| --- | --- | --- |
| 1 | 250 Hz | 0.37 nA |
| 2 | 500 Hz | 0.73 nA |
| 4 | 1 kHz | 1.42 nA |
| 8 | 2 kHz | 2.84 nA |
| 16 | 4 kHz | 5.47 nA |
| 24 | 6 kHz | 7.92 nA |
| 31 | 7.75 kHz | 10.0 nA |

Full scale follows the tails, about 0.35 nA a code step. Up to code 4 the core's first follower runs out first. Above code 5 the rectifier's class-A legs carry three times the excess of code × Iu/5 over the fixed unit, so the rectifier no longer limits (it capped full scale at 0.10 nA at code 31 with its fixed 3.3 nA legs), and the own row thd_code31 holds 7.75 nA at code 31 at every corner. The model counts the tanh of each pair and the rectifier's class-A limit, but neither the crossover nor the compression of the followers and mirrors, and its rectifier deck runs at code 4, so it applies the 3.3 nA limit of code 4 at every code. Its full scale is therefore no guide above code 8, and the THD rows are held on transistors.

## Layout

![layout](layout.png)

The core (left) holds both CFTAs, gm_q, the bias-line references, C1, C2 and the lead capacitor in 30,423 µm², and the rectifier (right) its follower, class-AB stage, sense units and mirrors in 14,474 µm². Each is drawn by a script of written coordinates from the kit's device generators (layout/biquad_core.tcl, layout/rectifier.tcl). C1 and C2 are one point-symmetric array of twelve MIM units, the pairs are ABBA with end dummies, the vbn line's sixteen halves are point-symmetric, and each block has a guard ring on vss. In the rectifier each class-AB device shares its source with its sense unit, and each mirror's input side stands between its two output sides.

On the extraction f0 reads 1.3% below the schematic (967.3 against 979.8 Hz at tt, runs D and E). Each MIM plate carries metal4 only over a narrow contact strip, because Magic counts metal4 over a plate as capacitance to the metal3 below, which silicon does not have. The extraction still counts about 12.5 fF of it on each of z1 and z2 (of 164 and 121 fF of wiring in all), 2.9 fF across the lead capacitor and 0.8 fF on each follower loop node.

## Changes from the two-CFTA circuit

- The transconductors run in weak inversion (gm = I_B / 2nV_T), so 1 kHz with 10 pF takes gm = 62.8 nS from a few nA of tail current, and the channel stays under 140 nA.
- The bench supplies a PTAT reference, so gm/C holds over temperature. It was sized once, so that code 4 gives 1 kHz at tt, and then kept fixed.
- The grounded resistor is a third transconductor (gm_q) wired as a conductance, so Q is a current ratio. gm_q's tail has one unit against the OTAs' two, so G1 = gm/2 and Q = 2 at every code. Its x+ copy is the band-pass output.
- A 5-bit binary-weighted PMOS mirror sets every core current, the followers' class-A legs and loop amplifiers included, so the follower bandwidth follows f0 and Q holds from code 1 to 31. With a fixed follower bias Q rose towards code 31.
- A 1.52 pF lead capacitor from z1 to f2 cancels the lag of the OTAs' mirrors, which sit at 20 to 30 f0 because of the gate area needed for matching. It adds gm2 Cff to the damping term, and it is sized on the extracted core, whose mirror-node wiring adds lag.
- The rectifier has a regulated current follower at its input. Without it the class-AB input jumped 0.3 V at each zero crossing, and the charge on bp's capacitance broke the THD limit.
- An offset servo senses the signed current at the rectifier's class-AB stage and integrates it on 1.2 pF into a push-pull correction at bp. Its corner follows code up to code 4 and holds above (37, 116 and 101 Hz at codes 1, 4 and 31 at tt), so that mismatch offset of the filter reads as no envelope.
- Above code 5 the rectifier's class-A legs carry three times the excess of a code-scaled current over the fixed leg, so the input full scale follows the tails to code 31. Its aux input device is small (10 µm²) to keep the follower loop's second pole on bp high.
- A decode of code 0 parks the channel: the fixed legs are opened, the servo's integrator is held at vref and env is pulled to vss.
- An overload flag, a small replica of the first follower's aux input on f1, holds the servo while the first follower has run out and for about three 2Q/ω0 after, so a louder sound never reads softer.

## Model

python/pawl/model.py predicts the channel from block figures at one corner. The core is two nodes, z1 and z2, whose currents sum to zero:

    (s(C1 + Cff + Cc) - s Cff Z2 (gm1 + s Cff) + Y1 + G1) v1 + (α1 gm2 - s Cc) v2 = α1 i_in
    -(α2 (gm1 + s Cff) + s Cc) v1 + (s(C2 + Cc) + Y2) v2 = 0

With ideal followers and only the named elements, this is

    D(s) = s² (C1 + Cff) C2 + s (C2 G1 + α1 α2 gm2 Cff) + α1 α2 gm1 gm2

which for Cff = 0 is the paper's characteristic equation, except that α2 does not multiply s C2 G1, because G1 is grounded at z1 and its current passes no follower. Each gm is complex and taken at frequency with its mirror lag, each α is the follower's complex tracking with its own load, and Y1 and Y2 hold the followers' z admittances, the pairs' input admittances and the wiring. vref is a third node, loaded by the DAC's output impedance, because the pair tails pull it. The band-pass current is gm_q's copy gq v1 less the servo's correction, T = f_s S(f) / jf.

The model bench (`python3 python/pawl/model_bench.py`, bench model of signoff/pawl_biquad.toml) runs these block decks through signoff's header and netlist at the corner, and then the channel's .ac at code 4:

| deck | figures |
| --- | --- |
| bench/blocks/mim.sp | capacitance of each MIM size, fitted as ca (w + d)(l + d) |
| bench/blocks/bias_dac_codes.sp | the unit current of each bit, the leakage of an off unit, vref and vcm levels, impedances and noise |
| bench/blocks/ota.sp | gm of each output per ampere of bias against frequency, tails, input, cross and output admittances, output noise |
| bench/blocks/cf.sp | α, input impedance, z admittance and noise of each follower with its real load |
| bench/blocks/servo.sp | the servo's loop gain, the share of bp's current that reaches the rectifier, and their noise |
| bench/blocks/rectifier_envelope.sp | the envelope against input peak and frequency, and the class-A limit |

C1, C2, Cff and the wiring are read from the netlist that the channel runs, so the drawn core enters as its extraction. The bench prints f0_model_hz, q_model and f0_error_pct for the row model_f0, and fails when a deck fails or a figure is missing. f0_error_pct reads 0.04% at tt, 0.05% at ss_cold and 0.37% at ff_hot in run D.

The model leaves out the compression of the fundamental, the rectifier's crossover and the followers' class-A limits, so its THD and full scale are optimistic and its envelope holds only below about 1.5 nA.

The planted fault tests/faults/gm_q_tail_from_ota_units.patch gives gm_q's tail two units, as each OTA has, in the schematic and in the drawn core. G1 then equals gm, and at tt on the extracted core before the redraw Q fell from 2.111 to 1.056 and q_model from 2.115 to 1.057, while f0_error_pct stayed at 0.14% (a hand run on those netlists, not repeated). Its [[fault]] entry fails the row q, and did in run D.

## Limits of use

The figures of this list that no row gives come from runs on the netlists before the core was redrawn and the rectifier drawn, and were not run again.

- The code is static. After a change from code 31 to code 1 with no input, the envelope reads 770 pA 1 ms after the change, 47 pA after 5 ms and 14.7 pA after 10 ms, and the servo is back within 5 pA of its null after 20.7 ms (codechange bench at tt, outside CI).
- At code 0 the channel parks with env pulled to vss, and its own supply falls to about 1 nA (row supply_code0). The reference current still flows. After the code returns to 4 it settles within the startup limit (row wake). A wake to other codes is not simulated.
- Loud input at codes 1 and 4 runs the core's first follower out, and the overload flag holds the servo, so the envelope rises with the input (row envelope_monotonic) and returns to silence within 4 to 7 periods of f0 after a burst (row burst_recovery, 6.55 at worst in run D).
- At the upper codes a loud tone moves the servo's null, because the servo weighs the halves of a tone unequally. At code 31 and tt, 20 periods of 3 nA leave the envelope above 25 pA for 41 periods of f0 (6.1 ms, burst bench outside the rows).
