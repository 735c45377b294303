# Offset-cancellation loop

`clevo_dcoc` (`ip/clevo_dcoc.spice`) senses `outp - outn`, integrates it on the node `vint` and drives a degenerated current into the replica input until the mean of `outp - outn` is zero. A positive mean raises `vint`, which lowers the injection's gate and raises the current into `ref_in`.

## Design

| Part | Devices | Figures at tt unless stated |
|---|---|---|
| Sense | res_high_po 0.5/36 from `sensp` and `sensn` to the gates | about 25 kOhm per side, a pole near 2 MHz with the pair's gates |
| Integrator | pfet_01v8_lvt pair 16/20, cascoded nfet_01v8 load 16/10, tail from the bias tree | tail 0.77 nA (0.46 nA at ss_cold, 1.08 nA at ff_cold), weak inversion |
| Integrating capacitor | four nfet_01v8 gate-oxide capacitors 100/20 on `vint` | about 68 pF |
| Gate driver | nfet_01v8_lvt 8/0.5 with 2 kOhm degeneration into 15 kOhm to vdd, 4.4 pF from the gate to vdd | spreads the 0.65 to 0.9 V of `vint` over the injection's gate range, pole near 2 MHz |
| Injection | two pfet_01v8_lvt units 96/0.5, each with 1.7 kOhm from a supply switch; the second unit is switched in by the low range | about 0.3 mA per unit at the clamp |
| Clamp | one-eighth copy of a unit (12/0.5, 13.3 kOhm) against 41 uA from `vbn`; above it the copy pulls `vint` down | about 0.33 mA per unit, so 0.33 mA high and 0.66 mA low |
| Offset sink | nfet_01v8 40/0.5 from `vbn` with 3 kOhm, switched by the enable | 34.5 uA, so the net current runs from -34.5 uA |
| Reset | `vint` held at the level of a copy of the driver at 1 uA, the gate pulled to vdd, the injection's supply and the sink off | while `dcoc_en` = 0 or while `vbn` is below the threshold of a 12 uA sink |
| Fast mode | a second tail of 64 times the tracking tail | on while the window or the timer asks for it |
| Window | a detector pair on the sense gates, each side's share of its 20 nA tail averaged on 50 fF against nine tenths of the tail | on while the mean share of either side exceeds 90%, a limited output with few transitions |
| Timer | 0.9 pF of gate oxide charged by 1.5 nA | about 0.19 ms after the enable, after the bias tree comes up, and after each range edge |

The integrator is a pfet pair with a cascoded mirror load. The pole of the load mirror lies in only one half of the signal, so it gives a pole-zero doublet of at most 19.5 degrees instead of a second pole, and the loop stays first-order at any tail current. The pair's tail therefore sets the tracking rate alone, and the fast mode raises it 64 times without adding a pole inside the integrator. The tail comes from `vbp` through a chain in which every ratio is between devices of one length, made of 2 um fingers, because ratios between lengths or widths moved the tail by 9:1 over the corners in weak inversion.

Every current of the block is derived from `vbn` or `vbp`. The noise injected into the replica comes from the offset sink, from the injection's degeneration and from the gate driver. The driver's noise referred to `vint` is that of its degeneration plus 1/gm, about 8 nV/rtHz, and its gain to the gate is filtered above about 2 MHz. The replica's 55 MHz filter removes most of the rest.

The clamp compares a copy of one injection unit with a fixed current, so the limit of each unit is the same in both ranges. The copy's drain sits near 0.4 V and the unit's near 0.8 V, which leaves a few percent between them.

## Measured figures

Schematic leaves with the drawn front end, `signoff sim signoff/clevo.toml BENCH --corner CORNER`. The loop, corner and start figures are from commit f058ca0. The offset figures are from 100 fixed-seed mismatch samples at commit 41fcf08, whose integrator, sense and loop are those of f058ca0 (the later commit adds the supply switch and changes the timer and the window). At f058ca0 the worst sample was run again at tt (2.74 mV) and ss_hot (3.49 mV).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `dcoc_loop` phase margin, high / low range (deg) | 81.5 / 74.5 | 83.9 / 77.9 | 84.3 / 90.0 | 77.5 / 70.5 |
| `dcoc_loop` loop-gain crossing, high / low (kHz) | 14.8 / 8.0 | 11.3 / 6.0 | 48.8 / 23.2 | 17.8 / 10.0 |
| `dcoc_ac` corner, larger of zero light and 25 uA, high / low (kHz) | 15.9 / 8.2 | 12.9 / 6.7 | 53.6 / 33.7 | 17.7 / 9.7 |
| `dcoc_ac` smallest corner (kHz) | 6.2 | 4.8 | 22.9 | 7.6 |
| `dcoc_start` movement toward the null in 1 us (uA) | 1.03 | 0.60 | 0.60 | 1.82 |
| `dcoc_offset` worst of 100 samples (mV) | 2.74 | 3.51 | 3.15 | 3.48 |
| duty-cycle shift at that sample (UI) | 0.027 | 0.035 | 0.031 | 0.035 |

At the crossing of ff, 85 C and 1.62 V (commit f058ca0, `--corner ff_cold --at temp=85 --at vdd=1.62`) the loop's gain is smallest: the margin is 66.8 degrees (high) and 68.3 degrees (low), with crossings at 4.0 and 2.3 kHz, since the load mirror's doublet lies near the crossing there, and the corners are 3.6 kHz (high) and 2.3 kHz (low), 1.8 kHz at the smallest. The corner therefore spreads 30:1 from 53.6 kHz to 1.8 kHz.

The corner is largest at ss_cold in the high range, where the channel's transresistance is largest (5 MOhm), and at the 25 uA mean, where the injection's gm is larger than at zero light. The sign of the loop gain is that of negative feedback in every run. Without mismatch the residual offset is 0.1 to 0.5 mV at tt, ss_cold and ff_cold and 1.1 to 1.6 mV at ss_hot, where about 5 pA of junction leakage on `vint` (cascode, reset and clamp drains) meets a 0.5 nA tail.

The residual offset's duty-cycle shift is printed as offset / 400 mV x 127/32 UI. The loop nulls the mean of a +-V_L waveform, so an offset moves the share of ones by offset / (2 V_L), and in PRBS7 that share is spread over 32 runs of ones in 127 bits. At 4.6 mV and 400 mVpp this is 0.046 UI.

Input-referred noise (1 to 500 MHz, high range, 25 uA mean, 85 C at each corner) from a scratch copy of `benches/noise.sp` built from the leaf blocks, with `ref_in` fed by the bench at 25 uA and the loop off, or fed only by the block with the loop on (commit f058ca0's block with the same driver as 41fcf08):

| Corner | Loop off (nA) | Loop on (nA) | Increase |
|---|---|---|---|
| tt | 111.2 | 116.2 | 4.5% |
| ss_hot | 106.5 | 110.8 | 4.0% |
| ss_cold | 106.5 | 110.8 | 4.0% |
| ff_cold | 121.6 | 127.4 | 4.8% |

## Modes

A transient of the block alone at tt (bias tree from a 50 uA reference, sense inputs from ideal sources at 0.78 V, `inject` held at 0.7 V) showed the fast mode on throughout the reset, for 188 us after `dcoc_en` rose, for 187 us after a falling range edge, and within 72 us of a 300 mV difference at the sense inputs. While inactive the block sinks or sources 41 pA at tt, 0.7 nA at ss_hot and 30 nA at ff, 85 C, 1.62 V (the leakage of the switches). Five microseconds after the enable, with the sense inputs balanced, the net current is the sink's -34.5 uA, since `vint` starts at the driver's threshold.

## Replica transfer (D4)

DC sweep of the replica alone (`clevo_bias` and `clevo_front` as in this branch, current into `ref_in` from 0 to 2.4 mA in 2 uA steps, `ref_out` recorded), run through `signoff sim` at each corner on a scratch deck. The fold is the current of the minimum of `ref_out`. The null bound is the current at which `ref_out` first falls to its own level at 2 mA, which is the ones' level of an ideal 2 mApp pattern. The duty null of that pattern lies at or below it, since the fold-back widens the ones.

| Corner | Range | ref_out at 0 (V) | Minimum (V) | Fold (uA) | ref_out at 2 mA (V) | Null bound (uA) | ref_in there (V) |
|---|---|---|---|---|---|---|---|
| tt | high | 0.688 | 0.147 | 528 | 0.199 | 187 | 0.763 |
| tt | low | 0.688 | 0.166 | 841 | 0.205 | 481 | 0.785 |
| ss_hot | high | 0.689 | 0.144 | 455 | 0.214 | 155 | 0.762 |
| ss_hot | low | 0.689 | 0.161 | 708 | 0.219 | 376 | 0.781 |
| ss_cold | high | 0.739 | 0.108 | 499 | 0.161 | 190 | 0.804 |
| ss_cold | low | 0.739 | 0.121 | 761 | 0.165 | 444 | 0.820 |
| ff_cold | high | 0.680 | 0.146 | 673 | 0.179 | 241 | 0.762 |
| ff_cold | low | 0.680 | 0.165 | 1024 | 0.187 | 616 | 0.783 |
| ff, 85 C, 1.62 V | high | 0.611 | 0.160 | 566 | 0.210 | 189 | 0.701 |
| ff, 85 C, 1.62 V | low | 0.611 | 0.180 | 867 | 0.216 | 471 | 0.724 |

ss_cold is a sign-off corner, so its crossing is the row above. The window for the clamp is therefore 241 to 455 uA in the high range and 616 to 708 uA in the low range, set by ff_cold below and ss_hot above.

The largest net current that the block delivers was found with the channel's operating point at a 1 mA photocurrent, where the loop winds to its limit (scratch deck, commit f058ca0's block).

| Corner | High range (uA) | Low range (uA) | Limit |
|---|---|---|---|
| tt | 286 | 608 | clamp |
| ss_hot | 228 | 519 | headroom of the injection |
| ss_cold | 227 | 460 | ceiling of `vint` |
| ff_cold | 312 | 634 | clamp |
| ff, 85 C, 1.62 V | 262 | 536 | clamp |

Every figure lies above the null bound and below the fold at its corner, but the low range at ss_cold (460 uA against 444 uA) and at ff_cold (634 uA against 616 uA) keeps less than 4% of margin, and at ss_hot and ss_cold the limit is the headroom, not the clamp. Gain control in the TIAs will move both the null and the fold.

## Attempts

| Attempt | Failure | Cause | Fix |
|---|---|---|---|
| Regular pfet_01v8 injection with its gate on `vint` | at a 1 mA photocurrent only 191 uA (high) and 342 uA (low) at ss_hot, below the low range's null bound of 376 uA | its threshold near 1 V leaves no overdrive within 1.62 V less the degeneration's drop | pfet_01v8_lvt injection |
| lvt injection driven by `vint` directly | `vint` must rise to vdd - 0.4 V at zero light, above the integrator pair's tail | a pfet-input stage cannot drive its output above its own tail | the gate driver, so `vint` stays between 0.65 and 0.95 V |
| pfet_01v8 integrator pair | tail at 1.69 V at tt with a 0.78 V input, no room at ss_cold | a weak-inversion VSG near 0.9 V | pfet_01v8_lvt pair |
| Plain nfet load mirror | -3.4 mV residual offset with no mismatch at tt | the pair's drains sat 0.28 V apart | cascoded load |
| Fast-mode window at three quarters of the detector tail, detector devices 0.42/8 and 1/4, integrator pair and load 8/8 | 5 of 100 samples above 4.6 mV at tt, up to 17.5 mV | the detector's own offset set the fast mode near balance, and the fast tail's larger systematic offset then held it there | window at nine tenths, larger detector devices; integrator pair 16/20 and load 16/10 for the random offset: 2.74 mV worst of 100 at tt |
| Tail from long narrow devices (0.42/20) | 0.36 nA at ss_hot to 3.4 nA at ss_cold | weak-inversion ratios between lengths and widths follow the threshold differences | a chain of one length and 2 um fingers: 0.46 to 1.08 nA |
| Reset of `vint` to vss | after an enable `vint` must climb about 0.5 V before any current flows, about 0.3 ms even in fast mode | the driver's threshold | reset to the threshold level of a copy of the driver |
| Reset with the gate left to the driver | 23 nA (tt) to 71 nA (ss_hot) into `ref_in` while disabled | the driver conducts at the reset level | the gate is pulled to vdd while inactive |
| Gate pulled to vdd alone | 0.95 uA into `ref_in` while disabled at ff, 85 C, 1.62 V | subthreshold leakage of the 192 um of lvt injection at VSG 0 | a pfet_01v8 switch opens the injection's supply while inactive: 30 nA |
| Gate driver 4/1 with 8 kOhm into 50 kOhm and 0.8 pF | noise with the loop on 9.2% above the loop-off figure at ff_cold, 85 C (121.6 to 132.7 nA) | the driver's noise referred to `vint`, about 13 nV/rtHz, reaches the injection with a gain near 1.8 mS up to the gate's pole | 8/0.5 with 2 kOhm into 15 kOhm and 4.4 pF, the same gain with 8 nV/rtHz: 4.8% |
| Timer current 3.8 nA, window capacitors 200 fF | fast mode for 75 us after an enable, and a window that answered a limited output only after 180 us | the gate-oxide timer capacitor and a net current of a tenth of the detector tail | 1.5 nA and 50 fF: 188 us and 72 us |

About 5 pA of junction leakage reaches `vint` at 85 C, which against the 0.5 nA tail at ss_hot left a systematic offset of 1.5 to 1.9 mV. Narrower cascode, reset and clamp devices on `vint` brought it to 1.1 to 1.6 mV.

## Loop-gain probe

`benches/dcoc_loop.sp` breaks the loop with Tian's probe (a series voltage source and a shunt current source) where the block's `inject` pin joins `ref_in`. The block reaches the channel through that pin alone, so the return ratio there is that of the loop at `vint`. A series source at `vint` inside the block would need an ideal element in the IP. The return ratio is T = (i2 - v1) / (1 - i2 + v1), with v1 the voltage at `ref_in` for the series source alone and i2 the probe current from `ref_in` toward the block for the shunt source alone. It was checked on a scratch deck of a resistive loop with a known return ratio of 75. The bench prints -180 degrees as the margin when the sign at DC is that of positive feedback, or when the loop gain never crosses unity.

The planted fault `tests/faults/dcoc_sense_swapped.patch` joins the sense resistors to the opposite outputs. Applied to a copy of commit f058ca0, `dcoc_loop` at tt printed a margin of -180 degrees and a negative sign in both ranges. The operating point of the swapped loop settles with `vint` at a limit, where the loop gain is about 1e-11, so there is no crossing at all.

## Open points

The fast mode is not stable at the largest loop gain. With the fast tail forced on in a scratch copy of commit a5ad724's block, `dcoc_loop` printed a margin of 32.2 degrees (high) and 47.1 degrees (low) at tt, with crossings at 732 and 362 kHz, and -36.6 degrees (high) and 20.8 degrees (low) at ss_cold, with crossings at 2.58 and 1.22 MHz. The crossing lies near the 2 MHz poles of the sense resistors and of the gate, and there is more lag than those two poles give. A trial with 50 times the tail, 8.6 kOhm sense resistors and 2.2 pF on the gate still gave -34.2 degrees at ss_cold (crossing at 3.36 MHz) and was not kept. The fast mode needs its boost to fall with the loop gain, or the extra lag traced, before acquisition can rely on it at ss_cold in the high range. An acquisition transient on the transistors is too long to run. The clamp's margin to the low-range null bound is under 4% at ss_cold and ff_cold. Mismatch of the clamp copy and of the sink was not simulated beyond the offset row, and the replica sweep deck was a scratch deck that is not in the repository.
