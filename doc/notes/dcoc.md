# Offset-cancellation loop

`clevo_dcoc` (`ip/clevo_dcoc.spice`) senses `outp - outn`, integrates it on the node `vint` and drives a degenerated current into the replica input until the mean of `outp - outn` is zero. A positive mean raises `vint`, which lowers the injection's gate and raises the current into `ref_in`.

## Design

| Part | Devices | Figures at tt unless stated |
|---|---|---|
| Sense | res_high_po 0.5/36 from `sensp` and `sensn` to the gates | about 25 kOhm per side, a pole near 2 MHz with the pair's gates |
| Integrator | pfet_01v8_lvt pair 16/20, cascoded nfet_01v8 load 16/10, tail from the bias tree | tail 0.77 nA (0.46 nA at ss_cold, 1.08 nA at ff_cold), weak inversion |
| Fast pair | pfet_01v8_lvt pair 0.42/20 on the same load, its own tail of 49 times the tracking tail | 23 to 53 nA (49 times 0.46 to 1.08 nA), near strong inversion, off in tracking |
| Integrating capacitor | six nfet_01v8 gate-oxide capacitors 100/20 on `vint` | about 102 pF |
| Gate driver | nfet_01v8_lvt 8/0.5 with 2 kOhm degeneration into 15 kOhm to vdd, 4.4 pF from the gate to vdd | spreads the 0.65 to 0.9 V of `vint` over the injection's gate range, pole near 2 MHz |
| Injection | two pfet_01v8_lvt units 96/0.5, each with 1.7 kOhm from a supply switch, the second switched in by the low range; five more on their own gate above the gain control's onset, linked to `ref_in` once `gc` is up (see `gain_control.md`) | about 0.3 mA per unit; 1.45 to 1.82 mA of net current at the limit |
| Clamp | a sixteenth of the net injected current, from the gain control's copies, against about 106 uA from `vbn`; above it a pull-down draws `vint` down | about 1.7 mA of net current at tt and ff_cold; the ceiling of `vint` limits first at ss_hot and ss_cold |
| Offset sink | nfet_01v8 40/0.5 from `vbn` with 3 kOhm, switched by the enable | 34.5 uA, so the net current runs from -34.5 uA |
| Reset | `vint` held at the level of a copy of the driver at 1 uA, the gate pulled to vdd, the injection's supply and the sink off | while `dcoc_en` = 0 or while `vbn` is below the threshold of a 12 uA sink |
| Fast mode | the fast pair's tail switched on, 50 times the tracking slew | on while the window or the timer asks for it |
| Window | a detector pair on the sense gates, each side's share of its 20 nA tail averaged on 50 fF against nine tenths of the tail | on while the mean share of either side exceeds 90%, a limited output with few transitions |
| Timer | 0.9 pF of gate oxide charged by 1.5 nA | about 0.19 ms after the enable, after the bias tree comes up, and after each range edge |

The integrator is a pfet pair with a cascoded mirror load. The pole of the load mirror lies in only one half of the signal, so it gives a pole-zero doublet of at most 19.5 degrees instead of a second pole, and the loop stays first-order at any tail current. The pair's tail therefore sets the tracking rate alone. The fast mode switches on a second pair on the same load, whose tail is 49 times the tracking tail, so the integrator slews 50 times faster. The fast pair has the least W/L of the lvt device (0.42/20), which runs it near strong inversion, so its gm per unit of current is about 0.4 of the tracking pair's (at tt the fast crossing is 19.5 times the tracking crossing) and the fast loop's crossing stays below the poles of the gate driver and of the cascodes. A weak-inversion fast tail in the tracking pair raised the crossing with the full current ratio and oscillated at ss_cold. The tail comes from `vbp` through a chain in which every ratio is between devices of one length, made of 2 um fingers, because ratios between lengths or widths moved the tail by 9:1 over the corners in weak inversion.

Every current of the block is derived from `vbn` or `vbp`. The noise injected into the replica comes from the offset sink, from the injection's degeneration and from the gate driver. The driver's noise referred to `vint` is that of its degeneration plus 1/gm, about 8 nV/rtHz, and its gain to the gate is filtered above about 2 MHz. The replica's 55 MHz filter removes most of the rest.

The clamp compares a copy of one injection unit with a fixed current, so the limit of each unit is the same in both ranges. The copy's drain sits near 0.4 V and the unit's near 0.8 V, which leaves a few percent between them.

## Measured figures

Schematic leaves with the drawn front end, `signoff sim signoff/clevo.toml BENCH --corner CORNER`, on the uncommitted tree of branch fast that holds the fast pair and the 102 pF integrator. The offset figures are from 100 fixed-seed mismatch samples at each corner.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `dcoc_loop` phase margin, high / low range (deg) | 77.3 / 70.7 | 80.2 / 73.6 | 90.1 / 86.6 | 73.1 / 67.7 |
| `dcoc_loop` loop-gain crossing, high / low (kHz) | 10.1 / 5.8 | 7.4 / 4.2 | 28.3 / 14.6 | 12.6 / 7.4 |
| `dcoc_ac` corner, larger of zero light and 25 uA, high / low (kHz) | 10.1 / 5.6 | 7.9 / 4.3 | 36.6 / 20.2 | 11.8 / 7.0 |
| `dcoc_ac` smallest corner (kHz) | 4.4 | 3.3 | 13.5 | 5.6 |
| `dcoc_start` movement toward the null in 1 us (uA) | 0.48 | 0.29 | 0.31 | 0.80 |
| `dcoc_offset` worst of 100 samples (mV) | 3.34 | 3.78 | 3.75 | 4.11 |
| duty-cycle shift at that sample (UI) | 0.033 | 0.038 | 0.037 | 0.041 |
| `noise` with the loop on, 85 C (nA) | 116.1 | 110.7 | 110.7 | 127.4 |
| `noise` rise with the loop on, 85 C (%) | 4.9 | 4.0 | 4.0 | 5.6 |

At the crossing of ff, 85 C and 1.62 V (`--corner ff_cold --at temp=85 --at vdd=1.62`, same tree) the loop's gain is smallest: the margin is 66.9 degrees (high) and 71.2 degrees (low), with crossings at 3.0 and 1.7 kHz, since the load mirror's doublet lies near the crossing there, and the corners are 2.7 kHz (high) and 1.7 kHz (low), 1.4 kHz at the smallest. The corner therefore spreads 26:1 from 36.6 kHz to 1.4 kHz.

The corner is largest at ss_cold in the high range, where the channel's transresistance is largest (5 MOhm), and at the 25 uA mean, where the injection's gm is larger than at zero light. The sign of the loop gain is that of negative feedback in every run. Without mismatch the residual offset is 0.1 to 0.5 mV at tt, ss_cold and ff_cold and 1.1 to 1.6 mV at ss_hot, where about 5 pA of junction leakage on `vint` (cascode, reset and clamp drains) meets a 0.5 nA tail.

The residual offset's duty-cycle shift is printed as offset / 400 mV x 127/32 UI. The loop nulls the mean of a +-V_L waveform, so an offset moves the share of ones by offset / (2 V_L), and in PRBS7 that share is spread over 32 runs of ones in 127 bits. At 4.6 mV and 400 mVpp this is 0.046 UI.

The noise rows are those of `benches/noise.sp` (1 to 500 MHz, high range, 25 uA mean, 85 C at each corner), which compares the channel with `ref_in` fed by the bench at 25 uA and the loop off against the channel with `ref_in` fed only by the block.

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

### With gain control

Gain control (`gain_control.md`) removes the fold. With the control frozen at any mean from 25 uA to 1.3 mA, the replica's transfer falls without a turning point from zero to twice the mean (`transfer` bench, rows `transfer_rise_*`), so the loop's sign holds up to 2.6 mA and the clamp needs only to sit above the largest balance. That is the 9 dB mean of 1.29 mA plus the offset's correction of a few tens of uA. The largest net current was found with the channel's operating point at a 2.29 mA photocurrent (scratch deck, commit 4a59823's block, `signoff sim` on the schematic):

| Corner | High range (mA) | Low range (mA) | Limit |
|---|---|---|---|
| tt | 1.68 (at 2 mA of light) | 1.68 | clamp |
| ss_hot | 1.57 | 1.82 | ceiling of `vint` |
| ss_cold | 1.45 | 1.68 | ceiling of `vint` |
| ff_cold | 1.66 | 1.68 | clamp |
| ff, 85 C, 1.62 V | 1.52 | 1.53 | ceiling of `vint`, clamp beginning |

Every figure lies above 1.29 mA. The least margin is at ss_cold in the high range (12%). At tt in the high range the operating point at 2.29 mA returned a state with 39.5 uA of injection and `outp - outn` at +0.26 V, which is not a balance of the loop, so that case is given at 2 mA.

## Fast-mode loop

The fast mode's margin is measured with `benches/dcoc_loop.sp` on a scratch copy of the block in which the gate of `xfastsw` is tied to vss, so the fast tail is on at the operating point. Uncommitted tree of branch fast, schematic leaves with the drawn front end:

| Corner | Margin, high / low range (deg) | Crossing, high / low (kHz) |
|---|---|---|
| tt | 57.1 / 58.1 | 197 / 121 |
| ss_hot | 61.8 / 61.3 | 158 / 96 |
| ss_cold | 49.4 / 73.9 | 750 / 357 |
| ff_cold | 55.5 / 58.5 | 243 / 149 |

The least margin is at ss_cold in the high range, where the channel's transresistance is largest. With the fast pair on 68 pF the crossing there was 1.26 MHz, where the integrator added about 28 degrees beyond its 90 (the cascodes and the mirror), the gate driver about 31, the sense resistors 6 and the channel 4. A lower crossing is therefore worth more than any one pole pushed up, which is why the capacitor grew rather than the gate's capacitor shrank.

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
| Fast tail of 64 times the tracking tail switched into the tracking pair, 68 pF | with the fast tail forced on, 32.2 / 47.1 deg at tt (crossing 732 / 362 kHz) and -36.6 / 20.8 deg at ss_cold (2.58 / 1.22 MHz), high / low | a weak-inversion pair's gm rises with its current, so the crossing rose 65 times, onto the gate driver's pole near 2 MHz and the cascode's lag | a separate fast pair 0.42/20, 49 times the tail and 102 pF: 49.4 deg worst at ss_cold |
| 50 times the tail, 8.6 kOhm sense resistors and 2.2 pF on the gate | -34.2 deg at ss_cold (crossing 3.36 MHz) | the crossing rose with the smaller lag | as above |
| Fast pair 0.42/20 with 68 pF, 64 and 49 times the tail | 1.5 and 18.7 deg at ss_cold (crossing 1.62 and 1.26 MHz), 53.4 and 56.7 deg at tt | the crossing still above 1 MHz at ss_cold; 12.5 kOhm sense resistors and 2.2 pF on the gate gave only 23.1 deg, since the crossing rose to 1.55 MHz | 102 pF |
| Fast pair of three or five 0.42/20 devices in series | 33.8 and 18.0 deg at tt (crossing 225 and 174 kHz) | the nodes between the devices add poles | one device |
| 136 pF | 64.7 deg at ss_cold, but `dcoc_start` 0.23 uA (ss_cold) and 0.22 uA (ss_hot) against 0.2 uA | the slew falls with the capacitor | 102 pF: 0.31 and 0.29 uA |

About 5 pA of junction leakage reaches `vint` at 85 C, which against the 0.5 nA tail at ss_hot left a systematic offset of 1.5 to 1.9 mV. Narrower cascode, reset and clamp devices on `vint` brought it to 1.1 to 1.6 mV.

## Loop-gain probe

`benches/dcoc_loop.sp` breaks the loop with Tian's probe (a series voltage source and a shunt current source) where the block's `inject` pin joins `ref_in`. The block reaches the channel through that pin alone, so the return ratio there is that of the loop at `vint`. A series source at `vint` inside the block would need an ideal element in the IP. The return ratio is T = (i2 - v1) / (1 - i2 + v1), with v1 the voltage at `ref_in` for the series source alone and i2 the probe current from `ref_in` toward the block for the shunt source alone. It was checked on a scratch deck of a resistive loop with a known return ratio of 75. The bench prints -180 degrees as the margin when the sign at DC is that of positive feedback, or when the loop gain never crosses unity.

The planted fault `tests/faults/dcoc_sense_swapped.patch` joins the sense resistors to the opposite outputs. Applied to a copy of commit f058ca0, `dcoc_loop` at tt printed a margin of -180 degrees and a negative sign in both ranges. The operating point of the swapped loop settles with `vint` at a limit, where the loop gain is about 1e-11, so there is no crossing at all.

## Open points

The fast pair and the 102 pF integrator were run at the crossings of `benches/crossings.toml` only at ff, 85 C and 1.62 V (`dcoc_loop` and `dcoc_ac`). The fast pair's offset acts only in fast mode, and its share near balance, where the window can hold the fast mode on, was not simulated. An acquisition transient on the transistors is too long to run. The clamp's margin to the low-range null bound is under 4% at ss_cold and ff_cold. Mismatch of the clamp copy and of the sink was not simulated beyond the offset row, and the replica sweep deck was a scratch deck that is not in the repository.
