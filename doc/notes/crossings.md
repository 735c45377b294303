# Crossings of the corners

The four sign-off corners of `signoff/clevo.limits.toml` pair the slow process with the low supply and high resistor and capacitor values, and the fast process with the high supply, the cold end and low values. The specification's ranges (1.62 V to 1.98 V, −40 C to 85 C) and the kit's process and passive corners allow other combinations. Each block's bench was run at the eight crossings below, on the schematic with estimated wire loads.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.62 | −40 | high |
| `ff_hot_1v62` | ff | 1.62 | 85 | low |
| `ss_low_rc_cold` | ss | 1.62 | −40 | low |
| `ss_low_rc_hot` | ss | 1.62 | 85 | low |
| `ff_high_rc_cold` | ff | 1.98 | −40 | high |
| `ff_high_rc_hot` | ff | 1.98 | 85 | high |
| `ff_high_rc_cold_1v62` | ff | 1.62 | −40 | high |
| `ff_high_rc_hot_1v62` | ff | 1.62 | 85 | high |

`ss_cold` is the sign-off corner itself and is repeated for comparison.

## Running

`make crossings` copies `benches/crossings.toml` to `build/crossings/crossings.toml` and runs `signoff sim` on the copy. The file includes `signoff/clevo.toml` and adds the seven corners that the lock lacks, so the benches and rows are those of sign-off. It stays out of `signoff/` because CI runs every configuration there. The target is not part of `make test`, and a missed row does not stop it. It runs these commands with `-j 2`, where C is the list of the eight crossings separated by commas:

| Group | Command | Output under `build/crossings/` |
|---|---|---|
| block benches | `signoff sim build/crossings/crossings.toml ac loop noise dcop supply postamp limamp buffer powerup psrr --corner C --samples 0` | `blocks`, `blocks.log` |
| offset | `signoff sim build/crossings/crossings.toml dcop --corner C` | `offset`, `offset.log` |
| channel | `signoff sim build/crossings/crossings.toml link --corner C --samples 0` | `link`, `link.log` |
| low-range eye | `signoff sim build/crossings/crossings.toml eye --corner C` | `eye`, `eye.log` |
| overload eye | `signoff sim build/crossings/crossings.toml overload --corner C --samples 0` | `overload`, `overload.log` |

The offset and eye groups run the 10 fixed-seed mismatch samples of their rows. Every figure below is from the run of commit 71b91b2, whose circuits are those of commit 53f16e8. It took 16.5 minutes of wall time on two cores.

`--corner` replaces each row's own corners. Rows that the configuration holds at one corner (`power` and `function_typical` at tt, the four headroom budgets at ss_cold) were therefore run at every crossing, and their status there is for information. The `noise` row carries `at = {temp = 85}`, so its figure is taken at 85 C at every crossing.

## Summary

The summary and the tables that follow it are of the first-phase post-amplifier. The last section gives the restructured post-amplifier and the limiting amplifier at the same crossings.

Every row of the locked limits holds at every crossing. The channel decides PRBS7 in both ranges with no bit error, the low-range eye opens at least 0.831 UI over all 80 samples, and the overload eye at least 0.705 UI. The least margins against the locked rows are the high-range transimpedance (67.55 dBOhm at `ss_low_rc_cold`), the low-range transimpedance (59.57 dBOhm at `ff_hot_1v62`) and the stretch bandwidth of the low range (1356 MHz at `ff_high_rc_hot_1v62`).

The project's budget rows fare worse:

| Row | Limit | Worst at the crossings | Where | Worst at the sign-off corners |
|---|---|---|---|---|
| `gain_headroom` | 150 mV or more | 123.0 mV | `ff_high_rc_hot` | 144.7 mV (ff_cold) |
| `cascode_headroom` | 150 mV or more | 62.6 mV | `ff_high_rc_hot_1v62` | 138.9 mV (ss_hot) |
| `tail1_headroom` | 150 mV or more | 40.0 mV | `ss_low_rc_cold` | 52.7 mV (ss_cold) |
| `tail2_headroom` | 150 mV or more | 28.2 mV | `ss_low_rc_hot` | 93.1 mV (ss_hot) |
| `offset_sigma` | 3.5 mV or less | 5.23 mV | `ff_high_rc_hot_1v62` | 3.82 mV (ss_hot) |
| `postamp_gain` | 20 dB or more | 10.05 dB | `ff_hot_1v62` | 15.4 dB (ss_hot) |
| `postamp_bw` | 2000 MHz or more | 1909 MHz | `ss_cold` | 1909 MHz (ss_cold) |
| `buffer_bw` | 4000 MHz or more | 4910 MHz | `ss_low_rc_hot` | 4910 MHz (ss_hot) |

The sign-off column is from `signoff sim signoff/clevo.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold` on the same circuits, with `--samples 0` except for the offset. The two TIA headroom rows are held at ss_cold only, so their worst sign-off figure is given for comparison. Every device named by these rows stays in saturation, except the post-amplifier's first pair at ff and 85 C, which is the one case where a block stops working as designed.

## Post-amplifier first pair at ff and 85 C

At the three crossings of the fast process with 85 C, the stage-1 pair of `clevo_postamp` (`xm1a`, `xm1b`, pfet_01v8_lvt 80/0.35) runs in triode. Its own intrinsic gain gm/gds falls to about 1, the post-amplifier's gain falls from 15.4 dB (ss_hot) to 10.0 dB, and the DC gain from the TIA output to the buffer output falls from 13.7 dB to 5.4 dB. The figures come from `dcop` and `postamp` (the sign-off columns through `signoff/clevo.toml`), and the threshold and gm/gds from a scratch deck that prints them at the same operating point.

| Node or figure | ss_hot | ff_cold | `ff_hot_1v62` | `ff_high_rc_hot` | `ff_high_rc_hot_1v62` |
|---|---|---|---|---|---|
| `tia_out`, pair gate (V) | 0.606 | 0.620 | 0.550 | 0.549 | 0.525 |
| stage-1 tail `t1`, pair source (V) | 1.226 | 1.214 | 1.019 | 1.074 | 1.041 |
| stage-1 output `s1a`, pair drain (V) | 0.942 | 0.834 | 0.783 | 0.892 | 0.865 |
| pair threshold, magnitude (V) | 0.325 | 0.365 | 0.109 | 0.109 | 0.109 |
| pair VSD − VDSAT (mV) | −4 | 162 | −105 | −199 | −200 |
| pair gm/gds | 3.6 | 7.7 | 1.8 | 0.96 | 0.93 |
| stage-2 tail VDS − VDSAT (mV) | 93 | 141 | 64 | 170 | 127 |
| post-amplifier gain, `postamp` (dB) | 15.4 | 15.8 | 10.05 | 10.17 | 10.43 |
| channel DC gain, `dcop` (dB) | 13.7 | 14.6 | 6.6 | 6.2 | 5.4 |
| offset at the TIA output, 1 sigma (mV) | 3.82 | 3.39 | 4.11 | 5.10 | 5.23 |
| smallest decision margin, `link` (mV) | 159 | 98.8 | 49.7 | 69.5 | 64.7 |

The pair stays in saturation only while its drain sits less than one threshold above its gate. The threshold of pfet_01v8_lvt falls from 0.33 V (ss_hot) to 0.11 V at ff and 85 C, a drop of about 0.22 V. The stage-1 output level is held up by the diode-connected nfet_01v8_lvt in each load, which copies the stage-2 pair's VGS so that the stage-2 tail keeps its headroom, and that VGS falls by only 0.11 V to 0.13 V over the same step. The TIA output, which is the pair's gate, falls by a further 56 mV to 81 mV, because the TIA's own lvt gain device lowers its VGS at ff and 85 C. The resistor corner decides how deep the pair goes, since with high resistors the stage-1 output sits 0.08 V to 0.11 V higher.

The stage-1 load cannot be traded to fix this. Its resistor raises the pair's drain and the stage-2 tail's source by the same amount, so to first order the sum of the two headroom figures does not depend on it. That sum is −41 mV, −29 mV and −73 mV at the three crossings, against 89 mV at ss_hot and 303 mV at ff_cold, so no resistor value puts both devices in saturation at ff and 85 C. The lower stage-1 gain also lets the second stage's mismatch reach the input, which raises the offset by up to 1.4 mV. The low-range eye still opens 0.831 UI at its worst sample (`ff_hot_1v62`), against the 0.875 UI at ss_hot that the README reports for the sign-off corners.

## Other budget rows at the crossings

With ss transistors and low resistors, the stage-1 load drops less voltage, so the stage-2 tail keeps 50.6 mV (`ss_low_rc_cold`) and 28.2 mV (`ss_low_rc_hot`) against 107.8 mV at ss_cold. The low feedback resistance lifts the TIA output by 21 mV at `ss_low_rc_cold`, and the stage-1 tail loses 12.7 mV of its headroom (40.0 mV against 52.7 mV). Both tails stay in saturation, and both rows are already on the pending list at ss_cold.

At ff and 85 C the TIA's gain device lowers its VGS, so `in` falls to 0.62 V to 0.64 V and `tia_out` to 0.525 V to 0.550 V (0.69 V to 0.75 V and 0.606 V to 0.658 V at the sign-off corners), while the replica in `clevo_bias` holds the cascode source near 0.28 V. The cascode keeps 62.6 mV to 85.4 mV of VDS − VDSAT and the gain device 123 mV to 148 mV. Both stay in saturation, and the transimpedance, bandwidth and phase-margin rows hold with room at these crossings, so no change to `clevo_bias` is proposed for them. A lower `vcas` would only move headroom from the gain device to the cascode.

## Mends tried

Each change was made on a scratch copy of `ip/clevo_postamp.spice` under `build/` and run with `ac`, `loop`, `dcop` and `postamp` at the four sign-off corners and the seven added crossings. None is in the netlist.

| Change | Pair VSD − VDSAT, least (mV) | Stage-1 tail at ss_cold (mV) | Stage-2 tail, least (mV) | Gain, least (dB) | Bandwidth, least (MHz) |
|---|---|---|---|---|---|
| none | −200 | 52.7 | 28.2 | 10.05 | 1909 |
| stage-1 pair n-well to vdd instead of `t1` | −117 | 28.2 | 24.5 | 12.2 | 1922 |
| stage-2 pair at 48 um instead of 24 um | −200 | 52.7 | 75.6 | 11.3 | 1161 |
| level shift: pfet_01v8_lvt 20/0.35 followers from `s1a`, `s1b` to the stage-2 gates, 0.15 mA each from 120/1 sources on `vbp`, wells at vdd, stage-1 loads as 4.23 x 9 um resistors alone (about 820 ohm) | 245 | 91.3 | 123 | 11.9 | 1222 |

Pair and tail headroom are from `dcop`, gain and bandwidth from `postamp`. The body effect of a well at vdd raises the pair's threshold most where `t1` is lowest, which is the right direction, but it also raises `t1` at ss_cold and leaves the pair in triode at ff and 85 C. A wider stage-2 pair lowers its VGS by too little for the gate capacitance it adds to the stage-1 output.

The level shift separates the pair's drain level from the stage-2 input level, and it is the only change tried that keeps the pair and both tails in saturation at every corner and crossing. It also meets the stage-2 tail budget at ss_cold (290 mV), and the TIA rows stay within a few percent of their present figures (high-range bandwidth 785 MHz or more, phase margin 60.2 deg or more). Its cost is about 0.34 mA of supply current and almost half of the bandwidth at ss_hot (1222 MHz against 2105 MHz now), which the followers' output poles take. The gain at `ff_hot_1v62` stays near 12 dB with the pair saturated, because the pair's transconductance at 85 C and the low resistor corner limit the stage-1 gain there. This is a change of structure, so it is not proposed for the netlist until its followers are sized for bandwidth and the change has been through the design review. Until then the case stays listed in `signoff/pending`.

## Reaching a crossing from the sign-off configuration

`ff_hot_1v62` equals the lock's `ff_cold` corner (ff, low resistors and capacitors) at 85 C and 1.62 V. A row with `corners = ["ff_cold"]` and `at = {temp = 85, vdd = 1.62}` passes `signoff validate` on a scratch copy of `signoff/clevo.toml`, and `signoff sim` runs it as "ff_cold temp=85 vdd=1.62" with the same figures as `ff_hot_1v62` (−104.73 mV of pair headroom). The other six crossings change the process or the passives of a lock corner, which `at` cannot set, so they stay reachable only through `benches/crossings.toml`.

## Results per crossing

### `ss_cold`

| Row | Figure | Status |
|---|---|---|
| `zt_high` | 70.09 dBOhm | met |
| `bw_high` | 1352.0 MHz | met |
| `zt_low` | 62.41 dBOhm | met |
| `bw_low` | 1884.7 MHz | met |
| `bw_low_stretch` | 1884.7 MHz | met (stretch) |
| `pm_high` | 58.31 deg | met |
| `pm_low` | 58.60 deg | met |
| `pm_replica_high` | 87.24 deg | met |
| `pm_replica_low` | 81.22 deg | met |
| `noise` | 92.03 nA, at 85 C | met |
| `power` | 7.50 mW | met |
| `startup` | 0.991 us | met |
| `function` | 0 bits, also `function_typical` | met |
| `eye_low` | 0.913 UI, least of 10 samples | met |
| `overload_eye` | 0.759 UI | met (stretch) |
| `gain_headroom` | 158.6 mV | met |
| `cascode_headroom` | 319.0 mV | met |
| `tail1_headroom` | 52.71 mV | missed |
| `tail2_headroom` | 107.8 mV | missed |
| `offset_sigma` | 3.60 mV, sigma of 10 samples | missed |
| `postamp_gain` | 20.40 dB | met |
| `postamp_bw` | 1909.2 MHz | missed |
| `buffer_bw` | 5590.3 MHz | met |

### `ff_hot_1v62`

| Row | Figure | Status |
|---|---|---|
| `zt_high` | 67.93 dBOhm | met |
| `bw_high` | 994.0 MHz | met |
| `zt_low` | 59.57 dBOhm | met |
| `bw_low` | 1586.2 MHz | met |
| `bw_low_stretch` | 1586.2 MHz | met (stretch) |
| `pm_high` | 81.30 deg | met |
| `pm_low` | 74.08 deg | met |
| `pm_replica_high` | 94.43 deg | met |
| `pm_replica_low` | 89.20 deg | met |
| `noise` | 104.5 nA, at 85 C | met |
| `power` | 9.26 mW | met |
| `startup` | 0.991 us | met |
| `function` | 0 bits, also `function_typical` | met |
| `eye_low` | 0.831 UI, least of 10 samples | met |
| `overload_eye` | 0.806 UI | met (stretch) |
| `gain_headroom` | 147.9 mV | missed |
| `cascode_headroom` | 85.38 mV | missed |
| `tail1_headroom` | 357.8 mV | met |
| `tail2_headroom` | 64.25 mV | missed |
| `offset_sigma` | 4.11 mV, sigma of 10 samples | missed |
| `postamp_gain` | 10.05 dB | missed |
| `postamp_bw` | 3662.9 MHz | met |
| `buffer_bw` | 5193.3 MHz | met |

### `ss_low_rc_cold`

| Row | Figure | Status |
|---|---|---|
| `zt_high` | 67.55 dBOhm | met |
| `bw_high` | 1537.9 MHz | met |
| `zt_low` | 60.17 dBOhm | met |
| `bw_low` | 2086.8 MHz | met |
| `bw_low_stretch` | 2086.8 MHz | met (stretch) |
| `pm_high` | 60.58 deg | met |
| `pm_low` | 60.41 deg | met |
| `pm_replica_high` | 83.12 deg | met |
| `pm_replica_low` | 78.44 deg | met |
| `noise` | 106.3 nA, at 85 C | met |
| `power` | 7.48 mW | met |
| `startup` | 0.993 us | met |
| `function` | 0 bits, also `function_typical` | met |
| `eye_low` | 0.9 UI, least of 10 samples | met |
| `overload_eye` | 0.816 UI | met (stretch) |
| `gain_headroom` | 160.1 mV | met |
| `cascode_headroom` | 338.9 mV | met |
| `tail1_headroom` | 40.01 mV | missed |
| `tail2_headroom` | 50.64 mV | missed |
| `offset_sigma` | 3.41 mV, sigma of 10 samples | met |
| `postamp_gain` | 16.93 dB | missed |
| `postamp_bw` | 2534.2 MHz | met |
| `buffer_bw` | 5590.3 MHz | met |

### `ss_low_rc_hot`

| Row | Figure | Status |
|---|---|---|
| `zt_high` | 67.85 dBOhm | met |
| `bw_high` | 1276.8 MHz | met |
| `zt_low` | 60.02 dBOhm | met |
| `bw_low` | 1738.2 MHz | met |
| `bw_low_stretch` | 1738.2 MHz | met (stretch) |
| `pm_high` | 65.17 deg | met |
| `pm_low` | 63.39 deg | met |
| `pm_replica_high` | 86.73 deg | met |
| `pm_replica_low` | 81.50 deg | met |
| `noise` | 106.3 nA, at 85 C | met |
| `power` | 8.16 mW | met |
| `startup` | 0.991 us | met |
| `function` | 0 bits, also `function_typical` | met |
| `eye_low` | 0.86 UI, least of 10 samples | met |
| `overload_eye` | 0.705 UI | met (stretch) |
| `gain_headroom` | 159.9 mV | met |
| `cascode_headroom` | 160.9 mV | met |
| `tail1_headroom` | 168.3 mV | met |
| `tail2_headroom` | 28.17 mV | missed |
| `offset_sigma` | 3.52 mV, sigma of 10 samples | missed |
| `postamp_gain` | 13.25 dB | missed |
| `postamp_bw` | 2579.9 MHz | met |
| `buffer_bw` | 4909.6 MHz | met |

### `ff_high_rc_cold`

| Row | Figure | Status |
|---|---|---|
| `zt_high` | 70.29 dBOhm | met |
| `bw_high` | 1401.6 MHz | met |
| `zt_low` | 61.64 dBOhm | met |
| `bw_low` | 2215.3 MHz | met |
| `bw_low_stretch` | 2215.3 MHz | met (stretch) |
| `pm_high` | 77.14 deg | met |
| `pm_low` | 68.83 deg | met |
| `pm_replica_high` | 95.66 deg | met |
| `pm_replica_low` | 89.91 deg | met |
| `noise` | 87.79 nA, at 85 C | met |
| `power` | 12.93 mW | met |
| `startup` | 1.00 us | met |
| `function` | 0 bits, also `function_typical` | met |
| `eye_low` | 0.913 UI, least of 10 samples | met |
| `overload_eye` | 0.836 UI | met (stretch) |
| `gain_headroom` | 147.6 mV | missed |
| `cascode_headroom` | 236.9 mV | met |
| `tail1_headroom` | 594.2 mV | met |
| `tail2_headroom` | 204.5 mV | met |
| `offset_sigma` | 3.64 mV, sigma of 10 samples | missed |
| `postamp_gain` | 18.01 dB | missed |
| `postamp_bw` | 2576.8 MHz | met |
| `buffer_bw` | 6177.4 MHz | met |

### `ff_high_rc_hot`

| Row | Figure | Status |
|---|---|---|
| `zt_high` | 70.53 dBOhm | met |
| `bw_high` | 788.6 MHz | met |
| `zt_low` | 61.92 dBOhm | met |
| `bw_low` | 1508.0 MHz | met |
| `bw_low_stretch` | 1508.0 MHz | met (stretch) |
| `pm_high` | 83.11 deg | met |
| `pm_low` | 74.05 deg | met |
| `pm_replica_high` | 96.96 deg | met |
| `pm_replica_low` | 91.95 deg | met |
| `noise` | 87.79 nA, at 85 C | met |
| `power` | 13.24 mW | met |
| `startup` | 1.01 us | met |
| `function` | 0 bits, also `function_typical` | met |
| `eye_low` | 0.856 UI, least of 10 samples | met |
| `overload_eye` | 0.778 UI | met (stretch) |
| `gain_headroom` | 123.0 mV | missed |
| `cascode_headroom` | 81.52 mV | missed |
| `tail1_headroom` | 659.7 mV | met |
| `tail2_headroom` | 169.6 mV | met |
| `offset_sigma` | 5.10 mV, sigma of 10 samples | missed |
| `postamp_gain` | 10.17 dB | missed |
| `postamp_bw` | 3735.9 MHz | met |
| `buffer_bw` | 5422.6 MHz | met |

### `ff_high_rc_cold_1v62`

| Row | Figure | Status |
|---|---|---|
| `zt_high` | 70.23 dBOhm | met |
| `bw_high` | 1295.6 MHz | met |
| `zt_low` | 61.74 dBOhm | met |
| `bw_low` | 1953.5 MHz | met |
| `bw_low_stretch` | 1953.5 MHz | met (stretch) |
| `pm_high` | 74.32 deg | met |
| `pm_low` | 67.74 deg | met |
| `pm_replica_high` | 94.50 deg | met |
| `pm_replica_low` | 88.56 deg | met |
| `noise` | 90.71 nA, at 85 C | met |
| `power` | 8.65 mW | met |
| `startup` | 1.00 us | met |
| `function` | 0 bits, also `function_typical` | met |
| `eye_low` | 0.905 UI, least of 10 samples | met |
| `overload_eye` | 0.826 UI | met (stretch) |
| `gain_headroom` | 168.1 mV | met |
| `cascode_headroom` | 218.1 mV | met |
| `tail1_headroom` | 269.5 mV | met |
| `tail2_headroom` | 158.5 mV | met |
| `offset_sigma` | 3.63 mV, sigma of 10 samples | missed |
| `postamp_gain` | 17.84 dB | missed |
| `postamp_bw` | 2430.0 MHz | met |
| `buffer_bw` | 5902.6 MHz | met |

### `ff_high_rc_hot_1v62`

| Row | Figure | Status |
|---|---|---|
| `zt_high` | 70.47 dBOhm | met |
| `bw_high` | 778.8 MHz | met |
| `zt_low` | 62.02 dBOhm | met |
| `bw_low` | 1356.4 MHz | met |
| `bw_low_stretch` | 1356.4 MHz | met (stretch) |
| `pm_high` | 80.91 deg | met |
| `pm_low` | 72.85 deg | met |
| `pm_replica_high` | 96.04 deg | met |
| `pm_replica_low` | 90.74 deg | met |
| `noise` | 90.71 nA, at 85 C | met |
| `power` | 9.14 mW | met |
| `startup` | 1.01 us | met |
| `function` | 0 bits, also `function_typical` | met |
| `eye_low` | 0.84 UI, least of 10 samples | met |
| `overload_eye` | 0.765 UI | met (stretch) |
| `gain_headroom` | 147.5 mV | missed |
| `cascode_headroom` | 62.60 mV | missed |
| `tail1_headroom` | 336.1 mV | met |
| `tail2_headroom` | 127.2 mV | missed |
| `offset_sigma` | 5.23 mV, sigma of 10 samples | missed |
| `postamp_gain` | 10.43 dB | missed |
| `postamp_bw` | 3371.3 MHz | met |
| `buffer_bw` | 5193.3 MHz | met |


## Rerun on the drawn front end

`make crossings` was run again at commit 49ae70a, whose circuits and layout are those of commit 835cac7, after `clevo_front` gained its layout key. Every bench then runs on the capacitance-only extraction of the drawn front end with the schematic post-amplifier, buffer and bias. The run took about 70 minutes of wall time on two cores, part of it beside a sign-off run.

| Row | ss_cold | `ff_hot_1v62` | `ss_low_rc_cold` | `ss_low_rc_hot` | `ff_high_rc_cold` | `ff_high_rc_hot` | `ff_high_rc_cold_1v62` | `ff_high_rc_hot_1v62` |
|---|---|---|---|---|---|---|---|---|
| zt_high (dBOhm) | 70.09 | 67.93 | 67.55 | 67.84 | 70.29 | 70.53 | 70.23 | 70.47 |
| bw_high (MHz) | 1173 | 847 | 1351 | 1133 | 1090 | 662 | 1049 | 659 |
| zt_low (dBOhm) | 62.43 | 59.57 | 60.19 | 60.02 | 61.64 | 61.92 | 61.74 | 62.02 |
| bw_low (MHz) | 1792 | 1510 | 1988 | 1668 | 2088 | 1425 | 1846 | 1284 ✗ stretch |
| pm_high / pm_low (deg) | 62.9 / 60.0 | 83.1 / 75.0 | 63.6 / 61.9 | 67.0 / 64.7 | 79.2 / 69.2 | 85.7 / 74.9 | 76.5 / 68.4 | 83.3 / 73.9 |
| pm_replica high / low (deg) | 89.9 / 82.9 | 97.9 / 90.3 | 86.1 / 80.2 | 89.6 / 83.2 | 99.5 / 91.1 | 101.4 / 93.4 | 97.8 / 89.7 | 100.0 / 92.1 |
| noise (nA) | 93.0 | 104.8 | 106.8 | 106.8 | 88.4 | 88.4 | 91.5 | 91.5 |
| power (mW) | 7.49 | 9.27 | 7.46 | 8.14 | 12.96 | 13.26 | 8.67 | 9.16 |
| startup (us) | 0.991 | 0.991 | 0.993 | 0.991 | 1.001 | 1.006 | 1.002 | 1.007 |
| link bit errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| link margin (mV) | 272 | 49.1 | 138 | 92.9 | 175 | 68.2 | 171 | 64.4 |
| eye_low, worst of 10 samples (UI) | 0.894 | 0.760 | 0.870 | 0.821 | 0.885 | 0.792 | 0.881 | 0.782 |
| overload_eye (UI) | 0.754 | 0.795 | 0.807 | 0.698 | 0.836 | 0.766 | 0.827 | 0.753 |
| gain_headroom (mV) | 156.7 | 149.7 | 158.2 | 158.0 | 149.5 | 124.9 | 170.0 | 149.3 |
| cascode_headroom (mV) | 320.6 | 83.8 | 340.6 | 162.3 | 235.0 | 79.8 | 216.3 | 61.0 |
| pair1 VSD − VDSAT (mV) | 291.7 | −105.8 | 377.7 | 93.3 | 59.5 | −200.5 | 66.1 | −200.8 |
| tail1_headroom (mV) | 51.8 | 358.5 | 39.1 | 167.4 | 595.2 | 660.3 | 270.5 | 336.6 |
| tail2_headroom (mV) | 107.5 | 64.3 | 50.4 | 28.1 | 204.6 | 169.6 | 158.6 | 127.3 |
| offset_sigma (mV) | 3.56 | 5.40 | 3.61 | 4.01 | 4.05 | 6.78 | 3.89 | 6.83 |

The post-amplifier and buffer block rows hold no front end, so their figures are those of the first run. Every locked row still holds at every crossing. The drawn front end costs the same share of bandwidth here as at the sign-off corners, so the stretch row `bw_low_stretch` now misses at `ff_high_rc_hot_1v62` (1284 MHz against 1300 MHz, printed and gating nothing), and the high-range bandwidth comes down to 659 MHz at the two ff crossings with high resistors at 85 C (500 MHz limit). The low-range eye keeps 0.760 UI at its worst sample (`ff_hot_1v62`, sample 8) against 0.7 UI, the least margin of any locked row at the crossings. The post-amplifier's first pair still runs in triode at ff and 85 C, and the offset at those crossings rises to 5.40 to 6.83 mV 1 sigma.

## Restructured post-amplifier and limiting amplifier

The post-amplifier's first stage is now a pair of pfet_01v8_lvt followers into nfet_01v8_lvt pairs with tails, and `clevo_limamp` sits between it and the buffer. `dcop`, `postamp`, `limamp` and `supply` were run at the eight crossings with `signoff sim build/crossings/crossings.toml dcop postamp limamp supply --corner C --samples 0 -j 4` on the circuits of commit 7740ec1, with the extracted front end (5.3 minutes of wall time on four cores). Headroom figures are VDS − VDSAT in mV, at a 25 uA mean on both inputs in the high range.

| Row | `ss_cold` | `ff_hot_1v62` | `ss_low_rc_cold` | `ss_low_rc_hot` | `ff_high_rc_cold` | `ff_high_rc_hot` | `ff_high_rc_cold_1v62` | `ff_high_rc_hot_1v62` |
|---|---|---|---|---|---|---|---|---|
| follower source (mV) | 177.2 | 586.8 | 157.0 | 354.1 | 752.4 | 940.9 | 418.7 | 610.2 |
| follower (mV) | 1237 | 682.8 | 1258 | 949.4 | 991.9 | 683.9 | 969.6 | 658.7 |
| first tail (mV) | 497.7 | 103.8 | 519.1 | 276.5 | 342.2 | 112.2 | 310.0 | 78.7 |
| first pair (mV) | 699.9 | 1045 | 743.4 | 886.0 | 1175 | 1300 | 875.3 | 1000 |
| second tail (mV) | 519.6 | 626.5 | 583.9 | 567.2 | 899.4 | 885.7 | 572.5 | 557.2 |
| second pair (mV) | 664.5 | 474.6 | 661.4 | 559.0 | 585.1 | 470.5 | 589.3 | 472.8 |
| post-amplifier gain (dB) | 24.76 | 17.00 | 20.44 | 17.25 | 25.03 | 21.90 | 24.15 | 21.13 |
| gain shift, zero light to 25 uA (dB) | 0.05 | 0.09 | 0.04 | 0.04 | 0.06 | 0.11 | 0.06 | 0.13 |
| post-amplifier bandwidth (MHz) | 3061 | 2871 | 2942 | 2607 | 3625 | 2957 | 3429 | 2820 |
| limiting amplifier gain (dB) | 40.33 | 25.56 | 32.26 | 26.68 | 38.98 | 33.86 | 37.99 | 32.89 |
| limiting amplifier bandwidth (MHz) | 2872 | 2785 | 2764 | 2541 | 3336 | 2770 | 3183 | 2664 |
| limited swing at +-1 mV (mVpp) | 637.1 | 217.1 | 422.5 | 250.9 | 655.6 | 624.1 | 615.4 | 573.1 |
| limited swing at +-300 mV (mVpp) | 625.4 | 493.1 | 476.2 | 498.9 | 650.1 | 681.5 | 614.3 | 650.5 |
| channel supply, no light (mA) | 5.36 | 6.37 | 5.41 | 5.77 | 7.14 | 7.29 | 5.95 | 6.25 |

Every post-amplifier device stays saturated at every crossing and keeps 150 mV or more at `ss_cold`. The least margin is the first tail's 78.7 mV at `ff_high_rc_hot_1v62`, where the follower's VSG is smallest. The mended structure keeps the first stage's gain, but at the two crossings of fast transistors or slow transistors with low resistors at 85 C the gain of both blocks falls with the load resistors (17.0 dB and 25.6 dB at `ff_hot_1v62`). There the ±1 mV input is no longer limited (217 mVpp and 251 mVpp against the 400 mVpp of the sign-off corners' row), while ±300 mV still limits within 400 to 800 mVpp. Among the crossings the channel's supply current exceeds the 7.2 mA budget only at `ff_high_rc_hot` (7.29 mA), and at the sign-off corners only at ff_cold (7.36 mA), both at 1.98 V, which the budget, set at tt, does not cover.

The new first stage loads the TIA output with about 195 fF instead of 153 fF. `signoff sim build/crossings/crossings.toml ac loop noise --corner C --samples 0 -j 4` at the same commit gives, at worst over the eight crossings, 67.55 dBOhm and 59.57 dBOhm of transimpedance, 749 MHz and 1323 MHz of bandwidth (both at `ff_high_rc_hot_1v62`, where the previous table had 659 MHz and 1284 MHz), phase margins of 57.5 deg and 54.6 deg (`ss_cold`), replica margins of 86.1 deg and 80.1 deg, and 124.1 nA of noise (`ss_low_rc_cold`). Every locked row among them holds, and the stretch row `bw_low_stretch` is met again. The eyes, `link` and the offset samples were not rerun at the crossings.
