# Offset-cancellation loop

`clevo_dcoc` (`ip/clevo_dcoc.spice`) senses `outp - outn`, integrates it on the node `vint` and drives a degenerated current into the replica input until the mean of `outp - outn` is zero. A positive mean raises `vint`, which lowers the injection's gate and raises the current into `ref_in`.

## Design

| Part | Devices | Figures at tt unless stated |
|---|---|---|
| Sense | res_high_po 0.5/36 from `sensp` and `sensn` to the gates | about 25 kOhm per side, a pole near 2 MHz with the pair's gates |
| Integrator | pfet_01v8_lvt pair 16/20, cascoded nfet_01v8 load 16/10, tail from the bias tree | tail 0.76 nA (0.57 nA at ss_hot, 0.50 nA at ss_cold, 1.02 nA at ff_cold), weak inversion |
| Fast pair | pfet_01v8_lvt pair 0.42/20 on the same load, its own tail of 32 times the tracking tail | 16 to 33 nA (32 times 0.50 to 1.02 nA), moderate inversion, off in tracking and while inactive |
| Integrating capacitor | six nfet_01v8 gate-oxide capacitors 100/20 on `vint` | 84 pF at the null (0.69 V), 65 pF at 0.47 V |
| Gate driver | nfet_01v8_lvt 8/0.5 with 2 kOhm degeneration into 15 kOhm to vdd, 4.4 pF from the gate to vdd | spreads the 0.65 to 0.9 V of `vint` over the injection's gate range, pole near 2 MHz |
| Injection | two pfet_01v8_lvt units 96/0.5, each with 1.7 kOhm from a supply switch, the second switched in by the low range; five more on their own gate above the gain control's onset, linked to `ref_in` once `gc` is up (see `gain_control.md`) | about 0.3 mA per unit; 1.45 to 1.82 mA of net current at the limit |
| Clamp | a sixteenth of the net injected current, from the gain control's copies, against about 106 uA from `vbn`; above it a pull-down draws `vint` down | about 1.7 mA of net current at tt and ff_cold; the ceiling of `vint` limits first at ss_hot and ss_cold |
| Offset sink | nfet_01v8 40/0.5 from `vbn` with 3 kOhm, switched by the enable | 34.5 uA, so the net current runs from -34.5 uA |
| Reset | `vint` held at `rest`, where a replica of the driver, a quarter of each injection unit and a quarter of the sink carry no net current; the gate pulled to vdd, the injection's supply, the sink and the fast tail off | while `dcoc_en` = 0 or while `vbn` is below the threshold of a 12 uA sink |
| Fast mode | the fast pair's tail switched on, 33 times the tracking slew | on while active and the window or the timer asks for it |
| Window | a detector pair on the sense gates, each side's share of its 20 nA tail averaged on 50 fF against nine tenths of the tail | on while the mean share of either side exceeds 90%, a limited output with few transitions |
| Timer | nfet_01v8 10/10 gate oxide charged by 1.5 nA to the 0.67 V switching point of its inverter | 0.28 pC, about 0.19 ms after the enable, after the bias tree comes up, and after each range edge |

The integrator is a pfet pair with a cascoded mirror load. The pole of the load mirror lies in only one half of the signal, so it gives a pole-zero doublet of at most 19.5 degrees instead of a second pole, and the loop stays first-order at any tail current. The pair's tail therefore sets the tracking rate alone. The fast mode switches on a second pair on the same load, whose tail is 32 times the tracking tail, so the integrator slews 33 times faster. The fast pair has the least W/L of the lvt device (0.42/20), which runs it in moderate inversion, so its gm per unit of current is well below the tracking pair's and the fast loop's crossing stays below the poles of the gate driver and of the cascodes. A weak-inversion fast tail in the tracking pair raised the crossing with the full current ratio and oscillated at ss_cold. The tail comes from `vbp` through a chain in which every ratio is between devices of one length, made of 2 um fingers, because ratios between lengths or widths moved the tail by 9:1 over the corners in weak inversion. The divider's diode has 40 fingers and its copy one, and the copy's 27 nA (tt) feeds a diode of 36 fingers, so each finger of a tail carries 0.76 nA at tt. A copy of one 1 um finger against a diode of 10 um fingers had given 29.3 nA against the 21 nA of its width ratio.

Every current of the block is derived from `vbn` or `vbp`. The noise injected into the replica comes from the offset sink, from the injection's degeneration and from the gate driver. The driver's noise referred to `vint` is that of its degeneration plus 1/gm, about 8 nV/rtHz, and its gain to the gate is filtered above about 2 MHz. The replica's 55 MHz filter removes most of the rest.

The clamp compares a copy of one injection unit with a fixed current, so the limit of each unit is the same in both ranges. The copy's drain sits near 0.4 V and the unit's near 0.8 V, which leaves a few percent between them.

## Reset

While the block is inactive, `xreset` holds `vint` at the node `rest`, which a replica settles where the net injected current is zero. The replica is a full copy of the driver with its degeneration and load (a narrower driver falls in another model bin), a quarter of each injection unit with its supply and low-range switches, and a quarter of the sink. Each quarter is made of whole fingers of the device it copies, or of four of its resistors or switches in series, so every ratio holds over the corners. The replica's injection and sink meet at `restsum`, where their net current and 1.5 uA flow into a diode; a matched device draws the copy from `rest` against another 1.5 uA, so `rest` settles where the replica's net current is zero. The 2 pF on `rest` is the dominant pole of that loop while `vint` is not attached.

Both the sink and the injection have short channels, so each millivolt between the replica's drain and `inject` moves the reset level by about 10 nA of net current. A servo therefore moves the common foot of the two diodes until `restsum` sits at the level of `inject`, which its pfet pair senses at a gate only. Without it the diode's level missed `ref_in` by -14 mV at ss_hot and +34 mV at ff_cold. The replica and the servo draw about 45 uA at tt and are always on.

The fast tail is off while inactive. Through the resistance of `xreset` it held `vint` 9 mV above `rest` at ss_cold with the output limited, about 8 uA of net current.

`benches/dcoc_null.sp` holds `vint` through 1 Ohm, sweeps it from 0.3 to 1.1 V with `dcoc_en` high, zero light and `ref_in` on the replica TIA, and reads the reset level with `dcoc_en` low and `vint` free. The row `dcoc_reset` takes the net current with `vint` at the reset level, 1 uA or less. Command `signoff sim signoff/clevo.toml dcoc_null --corner CORNER --schematic` (the crossing with `--corner ff_cold --at temp=85 --at vdd=1.62`). The first columns are the block of commit e93a994 (bench at commit b5d43f5), the last ones commit 9c5df22.

| Corner | Range | Null (V) | Slope at the null (mS) | Reset level before (V) | Net current there (uA) | Reset level (V) | Net current there (uA) |
|---|---|---|---|---|---|---|---|
| tt | high | 0.690 | 0.76 | 0.461 | -34.5 | 0.690 | 0.004 |
| tt | low | 0.664 | 1.01 | 0.461 | -34.5 | 0.664 | 0.060 |
| ss_hot | high | 0.683 | 0.64 | 0.437 | -33.3 | 0.683 | 0.020 |
| ss_hot | low | 0.653 | 0.85 | 0.437 | -33.2 | 0.653 | 0.103 |
| ss_cold | high | 0.804 | 0.86 | 0.531 | -29.9 | 0.804 | -0.132 |
| ss_cold | low | 0.784 | 1.18 | 0.531 | -29.9 | 0.784 | -0.055 |
| ff_cold | high | 0.712 | 0.96 | 0.492 | -35.6 | 0.712 | -0.065 |
| ff_cold | low | 0.691 | 1.28 | 0.492 | -35.6 | 0.691 | -0.047 |
| ff, 85 C, 1.62 V | high | 0.586 | 0.63 | 0.397 | -37.5 | 0.586 | 0.073 |
| ff, 85 C, 1.62 V | low | 0.549 | 0.76 | 0.397 | -36.2 | 0.549 | 0.116 |

Below the null the net current runs to the sink's -30 to -37 uA within 0.1 V; above it the slope rises from the figures above. While inactive the block still sinks or sources 0.05 nA at tt, 0.8 nA at ss_hot and 36 nA at the crossing (the leakage of the switches).

## Capacitances

Measured with `benches/dcoc_caps.sp` (`signoff sim signoff/clevo.toml dcoc_caps --corner tt --schematic`, commit 9c5df22), from the imaginary part of the current at 1 kHz and, for the timer, from the charge of a ramp to the switching point.

| Capacitor | Bias | Capacitance |
|---|---|---|
| integrator, six nfet_01v8 100/20 | 0.47 V (the former reset level) | 65.0 pF |
| | 0.60 V | 78.3 pF |
| | 0.69 V (the null and the reset level at tt) | 83.8 pF |
| | 0.80 V | 87.6 pF |
| | 0.95 V | 90.3 pF |
| timer, nfet_01v8 10/10 | 0 V | 0.22 pF |
| | 0.4 V | 0.46 pF |
| | 0.6 V | 0.65 pF |
| | mean from 0 V to the switching point of 0.674 V | 0.42 pF (0.28 pC) |

The attempts below name the integrator by the figures of the time: 68, 102 and 136 pF are four, six and eight devices, about 56, 84 and 112 pF at the null at tt.

## Measured figures

Schematic leaves with the drawn front end, `signoff sim signoff/clevo.toml BENCH --corner CORNER --schematic` at commit 9c5df22. The residual offsets are without mismatch (`--samples 0`).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `dcoc_loop` tracking margin, worst of three lights, high / low range (deg) | 67.8 / 70.7 | 68.7 / 73.4 | 70.3 / 86.4 | 72.9 / 67.8 |
| `dcoc_loop` tracking crossing at zero light, high / low (kHz) | 10.0 / 5.7 | 7.9 / 4.5 | 30.6 / 15.7 | 11.9 / 7.0 |
| `dcoc_loop_fast` margin with the fast tail held on, worst (deg) | 60.1 | 62.1 | 48.9 | 59.3 |
| `dcoc_ac` corner, larger of zero light and 25 uA, high / low (kHz) | 10.0 / 5.5 | 8.3 / 4.6 | 39.3 / 21.7 | 11.1 / 6.6 |
| `dcoc_ac` smallest corner (kHz) | 4.3 | 3.5 | 14.5 | 5.3 |
| `dcoc_start` movement toward the null in 1 us (uA) | 0.27 | 0.24 | 0.24 | 0.29 |
| `dcoc_reset` net current at the reset level, worse range (uA) | 0.06 | 0.10 | 0.13 | 0.07 |
| `dcoc_offset` without mismatch (mV) | 0.31 | 1.56 | 0.31 | 0.51 |
| `noise` with the loop on, 85 C (nA) | 115.9 | | 110.2 | |
| `noise` rise with the loop on, 85 C (%) | 5.2 | | 4.3 | |

With 10 fixed-seed mismatch samples at tt (`--samples 10`) the worst `dcoc_offset` is 1.79 mV (sample 3, 0.018 UI). The figures of 100 samples at each corner, 3.34 to 4.11 mV (0.033 to 0.041 UI), are from the uncommitted tree of branch fast, before this reset and the fast tail of 32 fingers. The rows `ac` with the loop on (`zt_high_loop`, `bw_high_loop`, `zt_low_loop`, `bw_low_loop`) are met at tt and ss_cold.

At the crossing of ff, 85 C and 1.62 V (`--corner ff_cold --at temp=85 --at vdd=1.62`) the loop's gain is smallest: the tracking margin is 66.8 deg at worst, with crossings of 0.5 to 3.2 kHz, since the load mirror's doublet lies near the crossing there, and the corners are 2.5 kHz (high) and 1.6 kHz (low), 1.2 kHz at the smallest. The corner therefore spreads 33:1 from 39.3 kHz to 1.2 kHz. There `dcoc_start` moves 0.29 uA, the reset level leaves 0.12 uA, and the residual offset without mismatch is 1.14 mV, from the leakage into `vint` at 85 C.

The corner is largest at ss_cold in the high range, where the channel's transresistance is largest (5 MOhm), and at the 25 uA mean, where the injection's gm is larger than at zero light. The sign of the loop gain is that of negative feedback in every run. Without mismatch the residual offset is 0.1 to 0.5 mV at tt, ss_cold and ff_cold and 1.1 to 1.6 mV at ss_hot, where about 5 pA of junction leakage on `vint` (cascode, reset and clamp drains) meets a 0.5 nA tail.

The residual offset's duty-cycle shift is printed as offset / 400 mV x 127/32 UI. The loop nulls the mean of a +-V_L waveform, so an offset moves the share of ones by offset / (2 V_L), and in PRBS7 that share is spread over 32 runs of ones in 127 bits. At 4.6 mV and 400 mVpp this is 0.046 UI.

The noise rows are those of `benches/noise.sp` (1 to 500 MHz, high range, 25 uA mean, 85 C at each corner), which compares the channel with `ref_in` fed by the bench at 25 uA and the loop off against the channel with `ref_in` fed only by the block.

## Modes

A transient of the block alone at tt on the tree of branch fast (bias tree from a 50 uA reference, sense inputs from ideal sources at 0.78 V, `inject` held at 0.7 V) showed the fast mode for 188 us after `dcoc_en` rose, for 187 us after a falling range edge, and within 72 us of a 300 mV difference at the sense inputs. The fast tail is now off while inactive, and an enable at zero light starts within 0.15 uA of balance (Reset above).

`benches/dcoc_start.sp` takes the operating point with `dcoc_en` low and 25 uA of DC light, so the replica TIA is unfed and the output limited, then raises `dcoc_en` at 10 ns and reads the injected current 1 us later, against the null of the same channel with `dcoc_en` high. The transient uses gear integration: with trapezoidal integration the pin current carried a decaying error of 0.5 to 0.7 uA at ss_hot and ss_cold while every node voltage was settled, and the same deck gave tails of opposite sign for 1 ns and 10 ns steps.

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

`benches/dcoc_loop.sp` runs each case twice: in tracking, and with the fast tail held on by the bench through 1 Ohm from a 0 V source on the block's node `fast_b` (1e15 Ohm in tracking). Each mode runs at zero light, at the 25 uA mean and at the largest balance current that the present injection reaches at every corner in the high range (`ilarge`, 200 uA), in both ranges. The row `dcoc_loop` takes the worst tracking margin (60 deg or more) and `dcoc_loop_fast` the worst with the fast tail held on (45 deg or more). Commit 9c5df22, `signoff sim signoff/clevo.toml dcoc_loop --corner CORNER --schematic`:

| Corner | Tracking, worst of the three lights, high / low range (deg) | Fast tail held on, worst, high / low (deg) | Largest fast crossing, high / low (kHz) |
|---|---|---|---|
| tt | 67.8 / 70.7 | 60.9 / 60.1 | 177 / 163 |
| ss_hot | 68.7 / 73.4 | 63.7 / 62.1 | 152 / 142 |
| ss_cold | 70.3 / 86.4 | 48.9 / 52.2 | 738 / 692 |
| ff_cold | 72.9 / 67.8 | 59.3 / 59.4 | 208 / 189 |
| ff, 85 C, 1.62 V | 66.8 / 66.9 | 63.4 / 64.6 | 49 / 45 |

The least fast margin is at ss_cold, at the 25 uA mean in the high range (738 kHz) and at 200 uA in the low range (692 kHz), where the injection's slope is larger than at the zero-light null (0.86 mS at the null and 1.08 mS at 25 uA in the high range, from the sweep of `dcoc_null`). The least tracking margin is at 200 uA in the high range, where the compressed TIA lowers the loop gain and the crossing (4.0 kHz at tt) moves onto the load mirror's doublet. With the fast pair on 68 pF the crossing at ss_cold was 1.26 MHz, where the integrator added about 28 degrees beyond its 90 (the cascodes and the mirror), the gate driver about 31, the sense resistors 6 and the channel 4, so a lower crossing is worth more than any one pole pushed up. The fast tail is therefore 32 fingers of the tracking tail, so the fast mode slews 33 times faster than tracking.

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
| Reset replica with its diode 0.42/4 | reset level 3.6 mV above the null at tt, +2.8 and +3.7 uA | the diode held the replica's drain at 0.92 V against 0.69 V at `ref_in` | diode 1/1 |
| Reset replica with a sink switch of 1 um | -0.42 uA at ss_hot | the narrow switch falls in another model bin | four copies of the 4 um switch in series: -0.15 uA |
| Reset replica with the 1/1 diode and no servo | -0.15 uA at ss_hot, +0.41 uA at ff_cold, +0.45 uA at the crossing | the diode's level missed `ref_in` by -14 mV and +34 mV, about 10 nA per mV | the level servo: 0.13 uA or less |
| Diode nfet_01v8_lvt 1/2 at 3 uA instead of the servo | -0.52 uA at ss_cold | its level in the circuit missed `ref_in`, although the device alone at 3 uA came within 8 mV at each corner | the servo |
| Fast tail on during reset | `vint` 9 mV above `rest` at ss_cold with the output limited, `dcoc_start` 8.7 uA from that step alone | the fast tail's 23 nA through `xreset` | fast tail off while inactive |
| Servo with 1 pF | a kick at ss_cold rang for five half-periods | the servo's crossing near the pole of `restsum` | 4 pF: one undershoot of 18% |
| Fast tail of 49 fingers at 25 uA and 200 uA of light | held fast, 33.4 deg at ss_cold (high range, 25 uA, crossing 1.01 MHz) and 37.4 deg (low range, 200 uA) | the injection's gm rises with its current, so the crossing rose from 750 kHz at zero light | fewer fingers |
| Fast tail of 36 fingers once the bias chain's copy had 2 um fingers | 43.9 deg at ss_cold | the new chain raised the ss_cold tail from 0.455 to 0.496 nA | 32 fingers: 48.9 deg |
| Fast tail of 32 or 36 fingers with the reset of the diode alone | `dcoc_start` 0.07 and 0.09 uA at ss_hot | the reset level 0.15 uA below the null there, against a slew of about 0.24 uA in 1 us | the level servo: 0.24 uA |
| `dcoc_start` with trapezoidal integration | -0.32 uA at ss_cold and -0.46 uA at ss_hot | a numerical error on the pin current (Modes) | gear integration |

About 5 pA of junction leakage reaches `vint` at 85 C, which against the 0.5 nA tail at ss_hot left a systematic offset of 1.5 to 1.9 mV. Narrower cascode, reset and clamp devices on `vint` brought it to 1.1 to 1.6 mV.

## Loop-gain probe

`benches/dcoc_loop.sp` breaks the loop with Tian's probe (a series voltage source and a shunt current source) where the block's `inject` pin joins `ref_in`. The block reaches the channel through that pin alone, so the return ratio there is that of the loop at `vint`. A series source at `vint` inside the block would need an ideal element in the IP. The return ratio is T = (i2 - v1) / (1 - i2 + v1), with v1 the voltage at `ref_in` for the series source alone and i2 the probe current from `ref_in` toward the block for the shunt source alone. It was checked on a scratch deck of a resistive loop with a known return ratio of 75. The bench prints -180 degrees as the margin when the sign at DC is that of positive feedback, or when the loop gain never crosses unity.

The planted fault `tests/faults/dcoc_sense_swapped.patch` joins the sense resistors to the opposite outputs. Applied to a copy of commit f058ca0, `dcoc_loop` at tt printed a margin of -180 degrees and a negative sign in both ranges. Applied to a copy of commit 1abbea0, it printed -180 degrees for both `dcoc_loop` and `dcoc_loop_fast` at tt. The operating point of the swapped loop settles with `vint` at a limit, where the loop gain is about 1e-11, so there is no crossing at all.

## Open points

The largest balance current of the specification, about 1.3 mA (the 9 dB mean of 2 mApp), needs the gain control and the wider injection, which are not in this tree. Until they are merged `dcoc_loop` runs its largest case at 200 uA, which the present injection reaches at every corner in the high range. After the merge `ilarge` is raised to 1.3 mA (`--at ilarge=1.3e-3` while working) and both rows are run again; the injection's gm then rises three to five times, so the fast margin at ss_cold, 48.9 deg today, is expected to fall. Any injection unit that conducts at the zero-light null must also gain a quarter copy in the reset replica; units that switch in with the gain control are off there.

`dcoc_start` passes by 0.04 uA at ss_hot and ss_cold (0.24 uA against 0.2 uA), since the fast tail that holds the fast margin slews the injection by only about 0.25 uA in 1 us. Mismatch moves the reset level by the offset of the replica against the driver, the injection and the sink: with 10 fixed-seed samples at tt (`signoff sim signoff/clevo.toml dcoc_null --corner tt --schematic --samples 10`, commit 1850d6d) the net current at the reset level has a sigma of 4.2 uA (high range) and 5.6 uA (low range), 10.7 uA at worst, against about 35 uA of systematic error before. `dcoc_reset` and `dcoc_start` run without mismatch; larger replica devices, or a trim, would narrow that spread. The fast pair's offset acts only in fast mode, and its share near balance, where the window can hold the fast mode on, was not simulated. The clamp's margin to the low-range null bound is under 4% at ss_cold and ff_cold. Mismatch of the clamp copy and of the sink was not simulated beyond the offset row, and the replica sweep deck of the section on the replica transfer was a scratch deck that is not in the repository.
