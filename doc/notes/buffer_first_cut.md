# clevo_buffer, first cut

The figures below were measured with an ideal 50 uA reference diode in the testbench. The testbench now uses the bias tree as transistors, and the block itself is unchanged.

## Design

Each side of `clevo_buffer` is an NMOS source follower (`xfollowp`, `xfollown`) with an NMOS mirror sink (`xsinkp`, `xsinkn`) gated from `vbn`. The followers drive 100 fF per side into the CDR, and a 10 fF capacitor on each output stands in for the route to it (wire load, estimate). The block draws 1.2 mA nominal and holds no bias bypass, because `vbn` is decoupled in the bias tree.

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | input | post-amplifier second-stage outputs, about 1 kOhm source |
| `outp`, `outn` | output | follower outputs into the CDR, 100 fF each |
| `vbn` | input | NMOS mirror gate from the bias tree (w 8 l 0.5 diode at 50 uA) |
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |

| Device | Type | W / L (um) | nf | Reason |
|---|---|---|---|---|
| `xfollowp`, `xfollown` | nfet_01v8_lvt | 48 / 0.15 | 8 | lowest VGS for sink headroom, minimum L for the smallest gate load |
| `xsinkp`, `xsinkn` | nfet_01v8 | 96 / 0.5 | 12 | 0.6 mA at 6.25 uA/um, 8 um fingers as in the reference diode |

## Sizing

The input sits at vdd - 0.35 V to vdd - 0.5 V and swings 0.2 V peak-to-peak per side, so the lowest gate level is taken as vdd - 0.6 V (1.02 V at ss_cold). The output is that level less the follower VGS, and the sink needs VDSAT plus 150 mV of it. The bulk is at vss, so the follower carries 0.3 V to 0.5 V of source-bulk bias, and its body effect sets the choice of device.

The follower type and width were chosen from a sweep of the `buffer` bench on variant copies of the cell, with 5 um fingers (6 um at 48 um). The table gives the sink headroom with both inputs at vdd - 0.6 V (`sink_headroom_shift_mv`), the lowest bandwidth over the corners (always ss_hot) and the input capacitance at tt. The nfet_01v8 follower sits about 0.1 V higher in VGS and never reaches 150 mV. The lvt follower reaches it near 40 um, and 48 um was taken so that ss_hot holds it as well. Beyond that width the headroom grows slowly while the input capacitance and the source-resistance pole keep getting worse.

| Follower | W (um) | Headroom, ss_cold (mV) | Headroom, ss_hot (mV) | bw_mhz, ss_hot | cin_ff, tt |
|---|---|---|---|---|---|
| nfet_01v8 | 20 | 21 | -6 | 5001 | 11.0 |
| nfet_01v8 | 40 | 62 | 43 | 4553 | 21.8 |
| nfet_01v8 | 60 | 82 | 69 | 3793 | 32.5 |
| nfet_01v8_lvt | 20 | 110 | 86 | 5433 | 9.6 |
| nfet_01v8_lvt | 40 | 152 | 139 | 5071 | 19.1 |
| nfet_01v8_lvt | 48 | 166 | 153 | 4802 | 22.4 |
| nfet_01v8_lvt | 60 | 172 | 165 | 4280 | 28.5 |

In every variant the source junction of the follower and the drain junction of the sink take the inner diffusion strips, so the output carries the smaller junctions. Junction areas use 0.29 um of diffusion per finger end.

## Testbench

`benches/buffer.sp` makes `vbn` from an ideal 50 uA into a w 8 l 0.5 nfet_01v8 diode and drives each input through 1 kOhm from a source at `in_cm` = vdd - 0.45 V, with 0.5 V of AC on each side in antiphase. Each output carries 100 fF. The deck runs these passes:

- an operating point at `in_cm`, then one with `inp` at `in_cm` - 0.1 V and `inn` at `in_cm` + 0.1 V for the headroom at the bottom of the swing;
- an AC sweep from 1 MHz to 100 GHz for the differential gain, the -3 dB frequency, the peaking and the input capacitance (imaginary part of the `inp` current at 100 MHz);
- a transient with a 0.4 V step on `inp` (10 ps edges, through the 1 kOhm) for the 20 % to 80 % slew rates of `outp`;
- the operating point, AC sweep and swing-bottom point again with the common mode 0.15 V lower.

The lower common mode is a second pass inside the deck rather than a `--at` run, so its figures are printed at every corner.

## Results

All figures are from the schematic in `benches/buffer.sp`, run with `signoff sim` at each corner without mismatch.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Input common mode `in_cm_v` (V) | 1.35 | 1.17 | 1.17 | 1.53 |
| `gain_db` | -1.15 | -1.23 | -1.25 | -1.18 |
| `bw_mhz` | 5372 | 4802 | 5394 | 5990 |
| `peaking_db` | 0.05 | 0.04 | 0.03 | 0.04 |
| `out_cm_v` (V) | 0.649 | 0.447 | 0.403 | 0.864 |
| `level_shift_v` (V) | 0.701 | 0.723 | 0.767 | 0.666 |
| `sink_headroom_mv` | 512 | 283 | 295 | 760 |
| `sink_headroom_low_mv` (input 0.1 V below `in_cm`) | 425 | 196 | 209 | 673 |
| `cin_ff` | 22.4 | 22.7 | 23.1 | 22.2 |
| `supply_ma` | 1.18 | 1.16 | 1.14 | 1.20 |
| `slew_fall_v_per_ns` | 2.89 | 2.59 | 2.71 | 3.17 |
| `slew_rise_v_per_ns` | 5.33 | 4.82 | 5.26 | 5.78 |

With the input common mode 0.15 V lower (same bench, second pass):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `out_cm_shift_v` (V) | 0.518 | 0.318 | 0.274 | 0.734 |
| `sink_headroom_shift_mv` | 381 | 153 | 166 | 629 |
| `sink_headroom_shift_low_mv` (input 0.25 V below `in_cm`) | 294 | 69 | 81 | 542 |
| `gain_shift_db` | -1.20 | -1.35 | -1.37 | -1.23 |
| `bw_shift_mhz` | 5271 | 4627 | 5205 | 5907 |

The bandwidth includes the 1 kOhm source, so it is the follower with its input pole, and it stays above 4.6 GHz at every corner. The input capacitance is 22.4 fF per input at tt, taken from the AC input current at 100 MHz with both inputs driven in antiphase. The supply current is 1.14 mA to 1.20 mA, up to 5 % under 1.2 mA (ss_cold), because the sinks sit at a lower VDS than the reference diode.

The falling edge is sink-limited. At tt, 0.59 mA over 2.89 V/ns gives about 205 fF of effective output capacitance. The 110 fF of load and wire account for half of it, and the rest is taken to be the junctions and overlaps of both devices. Against the hand figure of 6 V/ns for 0.6 mA into 100 fF alone, the rate is halved. A 0.2 V peak-to-peak per-side signal at 1 GHz needs about 0.63 V/ns, so the buffer does not slew in normal operation.

The common-mode shift at ss_cold and ss_hot holds 150 mV only at DC. At the bottom of a 0.4 V swing on a common mode of vdd - 0.6 V, the sink keeps 69 mV (ss_hot) to 81 mV (ss_cold), so it stays in saturation but out of the 150 mV budget. This input level lies outside the post-amplifier's stated output range.

A fixed-seed mismatch run of 10 samples (`--samples 10`, same bench) gave these spreads:

| Figure | tt | ss_cold |
|---|---|---|
| `out_offset_mv`, range (sigma) | -1.84 to 1.75 (1.25) | -1.85 to 1.75 (1.25) |
| `sink_headroom_mv`, range | 505 to 517 | 288 to 300 |
| `sink_headroom_shift_mv`, range | 374 to 387 | 159 to 171 |
| `bw_mhz`, range | 5304 to 5415 | 5323 to 5438 |

## Failures met

| Case | Cause | Fix |
|---|---|---|
| Sink headroom 110 mV at ss_cold with the input at 1.02 V (first cut, lvt follower 20 um) | The follower ran at high overdrive, so its VGS with body effect was 0.82 V. | The follower was widened to 48 um, which lowers VGS by 60 mV for 13 fF more input load. |
| Sink headroom below 150 mV at any width with nfet_01v8 followers | Its threshold at ss with 0.3 V to 0.5 V of source-bulk bias is about 0.1 V above the lvt device's. | nfet_01v8_lvt is used for the followers. |
| Swing-bottom operating point in the deck failed with "no assignment found" | ngspice control vectors vanish when a new analysis plot opens, so `alter` could not read the common mode. | The levels are carried across analyses as text variables. |

## Not run

The buffer has not been run behind the post-amplifier, in a PRBS eye, or in `.noise`. Mismatch was run at tt and ss_cold only, and none of the crossings of process, supply and temperature beyond the four corners were run. There is no layout, so the wire load is an estimate.
