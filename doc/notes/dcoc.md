# Offset-cancellation loop

`clevo_dcoc` (`ip/clevo_dcoc.spice`) senses `outp - outn`, integrates it on the node `vint` and drives a degenerated current into the replica input until the mean of `outp - outn` is zero. A positive mean raises `vint`, which lowers the injection's gate and raises the current into `ref_in`.

## Design

| Part | Devices | Figures at tt unless stated |
|---|---|---|
| Sense | res_high_po 0.5/36 from `sensp` and `sensn` to the gates | about 25 kOhm per side, a pole near 2 MHz with the pair's gates |
| Integrator | pfet_01v8_lvt pair 16/20, cascoded nfet_01v8 load 16/10, tail from the bias tree | tail 0.77 nA (0.46 nA at ss_cold, 1.08 nA at ff_cold), weak inversion |
| Integrating capacitor | four nfet_01v8 gate-oxide capacitors 100/20 on `vint` | about 68 pF |
| Gate driver | nfet_01v8_lvt 4/1 with 8 kOhm degeneration into 50 kOhm to vdd, 0.8 pF from the gate to vdd | spreads the 0.65 to 0.95 V of `vint` over the injection's gate range |
| Injection | two pfet_01v8_lvt units 96/0.5, each with 1.7 kOhm from vdd; the second unit is switched in by the low range | about 0.3 mA per unit at the clamp |
| Clamp | one-eighth copy of a unit (12/0.5, 13.3 kOhm) against 41 uA from `vbn`; above it the copy pulls `vint` down | about 0.33 mA per unit, so 0.33 mA high and 0.66 mA low |
| Offset sink | nfet_01v8 40/0.5 from `vbn` with 3 kOhm, switched by the enable | 34.5 uA, so the net current runs from -34.5 uA |
| Reset | `vint` held at the level of a copy of the driver at 1 uA, the gate pulled to vdd, the sink off | while `dcoc_en` = 0 or while `vbn` is below the threshold of a 12 uA sink |
| Fast mode | a second tail of 64 times the tracking tail | on while the window or the timer asks for it |
| Window | a detector pair on the sense gates, each side's share of its 20 nA tail averaged on 200 fF against nine tenths of the tail | on while the mean share of either side exceeds 90%, a limited output with few transitions |
| Timer | 0.9 pF charged by 3.8 nA | about 0.2 ms after the enable, after the bias tree comes up, and after each range edge |

The integrator's gain device pair is a 5-transistor transconductor. The pole of its load mirror lies in only one half of the signal, so it gives a pole-zero doublet of at most 19.5 degrees instead of a second pole, and the loop stays first-order at any tail current. The pair's tail therefore sets the tracking rate alone, and the fast mode raises it 64 times without a new pole. The tail comes from `vbp` through a chain in which every ratio is between devices of one length, made of 2 um fingers, because ratios between lengths or widths moved the tail by 9:1 over the corners in weak inversion.

Every current of the block is derived from `vbn` or `vbp`. The injection's noise is that of its 1.7 kOhm degeneration (the driver and its 50 kOhm load are filtered by the gate's 2 MHz pole), and the replica's 55 MHz filter removes most of it.

The clamp compares a copy of one injection unit with a fixed current, so the limit of each unit is the same in both ranges. The copy's drain sits near 0.4 V and the unit's near 0.8 V, which leaves a few percent between them.

## Measured figures

Schematic leaves, commit of this note's branch, `signoff sim signoff/clevo.toml BENCH --corner CORNER`, no mismatch unless stated.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `dcoc_loop` phase margin, high / low range (deg) | 80.4 / 73.5 | 83.1 / 76.9 | 87.2 / 89.6 | 76.3 / 69.7 |
| `dcoc_loop` loop-gain crossing, high / low (kHz) | 13.2 / 7.3 | 10.0 / 5.5 | 42.3 / 20.5 | 16.1 / 9.2 |
| `dcoc_ac` corner, larger of zero light and 25 uA, high / low (kHz) | 13.9 / 7.4 | 11.1 / 6.0 | 49.1 / 30.1 | 15.7 / 8.8 |
| `dcoc_ac` smallest corner (kHz) | 5.6 | 4.3 | 20.0 | 7.0 |
| `dcoc_start` movement toward the null in 1 us (uA) | 0.92 | 0.54 | 0.56 | 1.62 |
| `dcoc_offset` worst of 100 samples (mV) | 2.74 | 3.54 | SS_COLD | FF_COLD |

The corner is largest at ss_cold in the high range, where the channel's transresistance is largest (5 MOhm), and largest at the 25 uA mean, where the injection's gm is larger than at zero light. The sign of the loop gain is positive (negative feedback) in every run.

The residual offset's duty-cycle shift is printed as offset / 400 mV x 127/32 UI. The loop nulls the mean of a +-V_L waveform, so an offset moves the share of ones by offset / (2 V_L), and in PRBS7 that share is spread over 32 runs of ones in 127 bits. At 4.6 mV and 400 mVpp this is 0.046 UI.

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

The largest net current that the block delivers was found with the channel's operating point at a 1 mA photocurrent, where the loop winds to its limit (scratch deck, same design as the table above).

| Corner | High range (uA) | Low range (uA) | Limit |
|---|---|---|---|
| tt | 286 | 620 | clamp |
| ss_hot | 227 | 522 | headroom of the injection |
| ss_cold | 221 | 461 | ceiling of `vint` |
| ff_cold | 312 | 646 | clamp |

Every figure lies above the null bound and below the fold at its corner, but the low range at ss_cold (461 uA against 444 uA) and at ff_cold (646 uA against 616 uA) have less than 5% of margin, and at ss_hot and ss_cold the limit is the headroom, not the clamp. Gain control in the TIAs will move both the null and the fold.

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

About 5 pA of junction leakage reaches `vint` at 85 C (cascode, reset and clamp drains), which against the 0.5 nA tail at ss_hot left a systematic offset of 1.5 to 1.9 mV. Narrower devices on `vint` reduced it.

## Loop-gain probe

`benches/dcoc_loop.sp` breaks the loop with Tian's probe (a series voltage source and a shunt current source) where the block's `inject` pin joins `ref_in`. The block reaches the channel through that pin alone, so the return ratio there is that of the loop at `vint`. A series source at `vint` inside the block would need an ideal element in the IP. The return ratio is T = (i2 - v1) / (1 - i2 + v1), with v1 the voltage at `ref_in` for the series source alone and i2 the probe current from `ref_in` toward the block for the shunt source alone. It was checked on a scratch deck of a resistive loop with a known return ratio of 75. The bench prints -180 degrees as the margin when the sign at DC is that of positive feedback, and the planted fault `tests/faults/dcoc_sense_swapped.patch` swaps the sense resistors.
