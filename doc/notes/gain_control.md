# Gain control

Both TIAs carry a shunt across their feedback bank, and one control voltage `gc` drives both shunts. `clevo_dcoc` derives `gc` from its own net injected current, which at balance equals the mean photocurrent whatever the TIAs' gain, so the control is fed forward and has no loop of its own (design review G2). Below an onset near 35 uA of net current `gc` sits at vss and the shunts are off, so the small-signal rows are those of the TIA alone. Above it the shunt lowers the feedback resistance, which keeps the TIA output inside the post-amplifier's window and the DC transfer monotonic up to twice the largest mean.

## Shunt

`xshunt` in `clevo_tia` is an nfet_01v8_lvt 64/0.15 (eight fingers) from `fb` to `out`, gate on `gc`. Its source is the TIA output, so its VGS grows as the output falls with the photocurrent. With `gc` frozen, the shunt's conductance therefore rises along the transfer, which compresses it without a turning point. The clamp `xclamp` is unchanged and stays off, since the output no longer falls far below the input.

## Control generator

| Part | Devices | Function |
|---|---|---|
| Copies | an eighth of each injection unit (`xcopy`, `xcopylow` through `xcopylowsw`, `xcopybank` through `xcopybanksupply`) and an eighth of the sink (`xgcsink`, 5/0.5 with 24 kOhm) into `gcnet` | net injected current at an eighth |
| Fold | nfet_01v8 diode 16/2 and copy 8/2, pfet_01v8_lvt diode 40/1 | a sixteenth of the net current, sourced from vdd |
| Control | `xgcsource` (40/1) into `gc` against `xgconset` (0.5/0.5 on `vbn`, about 3 uA); pfet_01v8_lvt follower 64/2 in its own well from `gc` to vss, its gate on `ref_in` through 40 kOhm; 2 pF from `gc` to vss | below the onset `xgconset` wins and `gc` is at vss; above it `gc` is `ref_in` plus the follower's VSG at the excess current |
| Hold-off | `xgcoff` on `active_b` | `gc` at vss while `dcoc_en` = 0 or the bias tree is down |

With the control frozen, each TIA's transfer holds both the post-amplifier's window and the monotonic rise for `gc` inside a band. The band's floor is set by the window and rises with the mean, and its ceiling is set by the input level, which climbs by about 60 mV per mA as the gain device takes the photocurrent, so a shunt that lowers the feedback resistance below that slope turns the output up again. A sweep of the front end with `gc` from a source gave these bands (rise 1 mV or less, first-tail headroom 0 mV or more):

| Corner | 100 uA | 200 uA | 500 uA | 1.3 mA |
|---|---|---|---|---|
| tt | 0.9 to 1.55 V | 0.9 to 1.55 V | 1.0 to 1.55 V | 1.1 to 1.55 V |
| ff, 85 C, 1.62 V | 0.94 to 1.4 V | 1.01 to 1.4 V | 1.08 to 1.4 V | 1.15 to 1.4 V |
| ff_cold | | | | 1.0 to 1.51 V |
| ss_hot, ss_cold | | | | 1.15 V and up |

The bands barely move with the process, while any voltage built from a threshold falls by 0.2 V or more from ff_cold to ff at 85 C. The follower is therefore in its own well, so no body effect adds to its threshold's spread, and it is long and wide, so its VSG rises steeply just above the onset and slowly at large currents. Its 128 um2 of gate hangs on `ref_in` through 40 kOhm, which keeps it off the replica's input above a few MHz.

The copies take their drain level from the `gcnet` diode (0.45 to 1.06 V from zero light to the clamp at tt). The fold and its mirrors are long (2 and 1 um), since at 0.5 um their ratio moved by half in weak inversion with the unequal drain levels, which put the onset near 20 uA.

## Overload bank

Two units reach only about 0.3 mA each, so five more units of the same size (pfet_01v8_lvt 96/0.5, 1.7 kOhm each) take the injection to 1.4 mA and beyond in both ranges. They sit on their own gate, `gatebank`, driven from `vint` by a half-size copy of the gate driver into 65 kOhm, with about 25 uA from `vbp` in parallel with the load. The bank's gate stays at vdd until the driver's current passes that share, then falls over the last part of `vint`'s travel. The net current is therefore a smooth function of `vint`, with no step where the bank comes in, and below the onset the injection's gm is that of the first units alone.

Each bank unit reaches `ref_in` through a pfet_01v8_lvt link 24/0.35, and the bank's supply switch opens with them. The links close once `gc` rises above about 0.6 V, which happens at the onset, well below the current where the bank's gate leaves vdd, so a link never switches a unit that carries current. Below the onset `ref_in` sees the links' drains in place of the bank's. The copy of the bank is switched by the same signal, so the copies count exactly what the units deliver and the onset cannot limit-cycle on the bank's leakage.

## Clamp

The clamp compares a sixteenth of the net current (`xlimitsource`, a second output of the fold's mirror) with about 106 uA from `vbn` (`xlimit` 17/0.5). Above that `over` rises and `xpull` draws `vint` down, as before. The limit sits above the largest balance (1.29 mA at the 9 dB mean, plus the offset's correction) and, since the replica's transfer with the control frozen has no turning point up to 2.6 mA at any corner, below any fold.

## Measured figures

The figures below are from `signoff sim signoff/clevo.toml transfer --corner CORNER --schematic -j 2` on commit 4a59823 (the crossing is the `_ff_hot` rows' run on ff_cold at 85 C and 1.62 V). The `transfer` bench finds `gc` at each mean from a copy of `clevo_dcoc` closed around a front end, post-amplifier and buffer of its own (`benches/gain_control.inc`), then holds it with a source while each TIA is swept from zero to twice the mean with the other TIA at the mean. The window is the post-amplifier's first-tail VDS - VDSAT over every sweep. The shunt's share compares the drop across the feedback with the control at its 25 uA value against the drop with `gc` at vss. The follow margin is the replica's level at each injected current below 1.29 mA, with `gc` at that current's value, less the signal's highest level from just above that current to 2.29 mA.

| Corner | `gc` at 25 uA / 50 uA / 1 mA / 1.3 mA, high range (V) | Largest rise, 1 mA / 1.29 mA / 1.3 mA (mV) | Window (mV) | Shunt's share at 25 uA (%) | Follow margin (mV) |
|---|---|---|---|---|---|
| tt | 0.17 / 1.09 / 1.47 / 1.52 | 0 / 0 / 0 | 227.4 | 0 | 0.98 |
| ss_hot | 0.31 / 1.08 / 1.45 / 1.47 | 0 / 0 / 0 | 173.7 | 0 | 1.79 |
| ss_cold | 0.38 / 1.34 / 1.58 / 1.59 | 0 / 0 / 0 | 462.9 | 0 | 1.43 |
| ff_cold | 0.12 / 1.11 / 1.48 / 1.52 | 0 / 0.38 / 0.44 | 300.7 | 0 | 0.42 |
| ff, 85 C, 1.62 V | 0.11 / 0.81 / 1.25 / 1.30 | 0 / 0 / 0 | -2.9 | 0 | 1.51 |

Every rise at the other means is 0 mV at every corner. The low range's `gc` is within 3 mV of the high range's. At 25 uA `gc` is below the TIA output, so the shunt is off and its share is 0 to the printed digits.

The window misses by 2.9 mV at the crossing, at the 100 uA mean in the high range (`gc` 0.937 V against about 0.94 V needed), and holds at every other mean there (19.9 mV at 50 uA, 5.8 mV at 200 uA, 38 mV at 500 uA). The follower's VSG falls about 0.2 V from ff_cold to the crossing, while the band of `gc` that the transfer allows hardly moves, and ff_cold's ceiling at the 1.3 mA mean (about 1.525 V, where the rise reaches 1 mV) leaves 6 mV above its 1.518 V. A control whose voltage does not follow the thresholds with temperature would close both.

The control runs from about 35 uA of net current: at 30 uA `gc` is 0.43 V (tt), 0.70 V (ss_hot and ss_cold), 0.25 V (ff_cold) and 0.16 V at the crossing, and at 40 uA 0.66 to 1.22 V, with the channel's loop balancing a steady photocurrent (scratch deck, `signoff sim` on the schematic). At the crossing `gc` is already 0.81 V at 50 uA, so the control starts below the 60 uA that W1 allows there.

The TIA loops at the zeros' and ones' currents of the 2 mApp cases, with the control frozen at each case's mean (`loop_overload`: 0 and 2 mA at the 1 mA mean, 0.29 and 2.29 mA at the 1.29 mA mean, both TIAs at the swept current), and the rows that the shunt could move, all from `signoff sim signoff/clevo.toml ac loop noise dcop postamp limamp loop_overload --corner CORNER --schematic --samples 0 -j 2` on commit 4a59823:

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `pm_high_overload`, `pm_low_overload` (deg) | 67.8 / 71.4 | 61.5 / 66.4 | 66.7 / 68.6 | 73.7 / 76.2 |
| `pm_replica_high_overload`, `pm_replica_low_overload` (deg) | 73.0 / 76.9 | 71.0 / 75.8 | 73.2 / 75.1 | 75.4 / 78.2 |
| `pm_high`, `pm_low` (deg) | 63.7 / 60.1 | 59.8 / 57.1 | 53.7 / 52.6 | 71.9 / 65.1 |
| `pm_replica_high`, `pm_replica_low` (deg) | 92.3 / 85.1 | 90.8 / 83.5 | 88.0 / 80.6 | 94.2 / 87.5 |
| `zt_high`, `zt_low` (dBOhm) | 69.19 / 60.72 | 70.41 / 62.36 | 70.09 / 62.41 | 67.75 / 59.16 |
| `bw_high`, `bw_low` (MHz) | 1151 / 1686 | 917 / 1305 | 1066 / 1509 | 1408 / 2162 |
| `noise`, 85 C (nA) | 111.0 | 106.7 | 106.7 | 120.9 |
| `postamp_gain` (dB), `postamp_bw` (MHz) | 21.50 / 2906 | 21.69 / 2553 | 24.73 / 3061 | 21.14 / 3444 |
| `limamp_swing_large`, `limamp_swing_large_low` (mVpp) | 515.8 / 515.8 | 583.6 / 583.6 | 551.3 / 551.2 | 439.4 / 439.3 |

Every row of these benches is met at its own corners; the headroom rows set at ss_cold read below 150 mV only at the other corners. The block benches' 2 mApp level now takes `gc` at its value for the 1 mA mean, from the same source as the `transfer` bench. The least overload margin is 61.5 deg, in the signal TIA's high range at ss_hot.

At tt, `signoff sim signoff/clevo.toml supply dcoc_loop dcoc_start --corner tt --schematic -j 2` on the same commit gave a supply current of 6.47 mA with no light, a loop margin of 70.7 deg in the worse range and a `dcoc_start` movement of 1.43 uA, against 0.48 uA recorded in `dcoc.md` before the bank and the copies; the cause of that rise was not examined.

The planted fault `tests/faults/gain_shunt_signal_off.patch` (the signal TIA's `gc` pin on vss) was applied to a copy of the tree at commit af1eec4 and run with `signoff sim signoff/clevo.toml transfer --corner tt --schematic`: the signal TIA's largest rise at the 1 mA mean in the high range was 52.3 mV, so `transfer_rise_1000u` fails, and 9.7 mV already at the 500 uA mean. Its row in `signoff/clevo.toml` runs on the drawn cell, which carries the fault only once the cell's half of the patch exists.

## Attempts

| Attempt | Failure | Cause | Fix |
|---|---|---|---|
| Shunt nfet_01v8_lvt 16/0.15 (the placeholder's size) | output 0.34 V at 2.3 mA with `gc` at 1.4 V (high range, tt), below the post-amplifier's window | too little conductance for the gate drive that the supply leaves | 64/0.15 |
| Fold and output mirrors at 0.5 um | the sixteenth came out near a ninth at 25 uA, so the control came on near 20 uA at tt | drain-induced barrier lowering in weak inversion with drains 0.8 V apart | 2 um fold, 1 um mirrors |
| Bank gate with a 15 uA dead zone and 41 kOhm | about 1 uA per bank unit at the 25 uA mean, links already closed | the driver's current at zero light already exceeded the dead zone | 25 uA and 65 kOhm |
| nmos links 8/0.15 lvt | 0.79 mA of net current at most at ss_cold, high range | source on `ref_in` at 0.78 V, so body effect took the gate drive; 0.6 V across each link | pmos links 24/0.35 |
| Follower 16/0.5 with its body on vdd | `gc` flat at 1.01 V from 200 uA up at ff, 85 C, 1.62 V; first-tail headroom -70 mV at the 1.3 mA mean | body effect falls as `gc` rises and cancelled the VSG's rise | follower in its own well |
| The same with 10 kOhm in series | `gc` 1.50 V at 1 mA at ff, 85 C, 1.62 V; the transfer turned flat, and the channel's loop settled at 1.24 mA of injection for 2 mA of light | below about 60 Ohm of feedback the input's rise cancels the drop, so the output no longer tells the mean | no resistor; the band above |
| Follower pfet_01v8 64/0.5 | `gc` near 1.6 V at every mean at tt | threshold about 0.25 V above the lvt device's | pfet_01v8_lvt |
| Follower pfet_01v8_lvt 64/2 with its body on vdd | `gc` 1.58 V at the 1.3 mA mean at ff_cold, above that corner's 1.51 V ceiling | body effect grows with the 1.98 V supply | own well |
| The channel with its limiting stages as the source of `gc` in the transfer deck | a 101-point sweep of the front end took minutes, with gmin stepping at each point | the whole channel is solved at every point | the block closed around a front end of its own, its supply switched off during the sweeps |

## Open points

The window at the ff, 85 C, 1.62 V crossing misses by 2.9 mV (above). The drawn front end has no shunt until it is redrawn, so every figure here is from the schematic, and `tests/faults/gain_shunt_signal_off.patch` changes the schematic only. The 2 mApp decisions of `range` and `overload`, the 9 dB case and the first tail at the 2 mApp state were not run with gain control, nor were the loop's own rows (`dcoc_loop`, `dcoc_ac`, `dcoc_start`, `dcoc_offset`) on the grown injection. With 2.29 mA of light in the high range at tt the channel's operating point returned 39.5 uA of injection with `outp - outn` at +0.26 V, a state that is not a balance of the loop; a transient from it would show whether the loop leaves it. The links' and the follower's capacitance on `ref_in` below the onset was not measured apart from the loop rows.

## Transfer bench as a slow transient

signoff runs ngspice with `set ngbehavior=hsa`, under which every point of a `dc` sweep of the front end and post-amplifier repeats dynamic gmin stepping. The first form of `transfer`, with `dc` sweeps of 26 points, took about 11 CPU-minutes a corner with the extracted front end, against 84 s for the same deck run without that setting. The bench now traces each transfer with a slow transient: each TIA's current is a start plus a unit ramp over 2 us times a span (B sources from dc sources that the control section sets), at a 10 ns largest step, so each point starts from the last. The front end's time constants are a few nanoseconds, so the ramp is quasi-static. With the extracted front end at tt (commit of this note) the figures equal the schematic ones of the `dc` form within the drawing's difference (window 227.5 mV, follow margin 1.70 mV, no rise), in 98 CPU-seconds a run. The limiting amplifier and buffer, which only load the post-amplifier's outputs, are left out of the swept circuit.

The first form's shunt share read 0 at every corner because the sweep count it used had been cleared with the previous plot, so the share loop never ran. The share is now taken at a quarter, half, three quarters and the whole of the 25 uA sweep, against the same sweep with the control held off, and reads 0.00026% at tt.
