# Peaking factor of each range

The active inductor's L is Rg·Cgs/gm and the peaking factor m = L/(R²C) with R = 1/gm, as in "Design and Fabrication of 0.25 um CMOS TIA Using Active Inductor Shunt Peaking" (Cho and Lim), Section II and Table 1. The plan started the high range near the maximally flat 0.41 and the low range at 0.2 to 0.3.

## What was measured

With Rg near the plan's m (about 1.4 kOhm in the high range) the closed loop was overdamped (phase margin 84 deg at tt) and the high-range bandwidth was 654 MHz at tt, short of the 700 MHz target that covers the corners. With 8 + 6 squares the high-range response still fell by 2.7 dB between 100 MHz and 700 MHz before the peaking lifted it. The input pole (RF with the 600 fF photodiode, near 70 MHz) dominates the loop, so a larger Rg raises the loop gain near crossover instead of peaking the closed-loop response. Rg was raised step by step with `benches/ac.sp` and `benches/loop.sp` at tt and ff_cold. The steps were 1+1, 4+3, 8+6, 12+9, 16+12 and 30+20 squares for the two segments.

| Rg segments (squares) | BW high, tt (MHz) | BW low, tt (MHz) | PM high, tt (deg) | PM low, tt (deg) |
|---|---|---|---|---|
| 1 + 1 | 654 | 1292 | 84 | 81 |
| 4 + 3 | 643 | 1414 | 88 | 84 |
| 8 + 6 | 713 | 1854 | 91 | 83 |
| 16 + 12 | 1426 | 2184 | 86 | 76 |
| 30 + 20 | 1521 | 2281 | 71 | 68 |

These runs were made with `signoff sim` on scratch decks that were not kept. They measured the same figures as `ac` and `loop` on the first-cut TIA (nfet_01v8 gain device), with a pFET pair and an ideal tail standing in for the post-amplifier, before that block was merged. 12 + 9 squares (1228 MHz and 2089 MHz at tt) were kept for the first channel. With the real post-amplifier the low range's margin at ss_cold fell to 54 deg. Moving squares from the kept segment to the switched one (6 + 15) lowers the low range's m and brought it to 61 deg, which is the value in the netlist.

## Resulting m

`python3 -m clevo.sizing ip/clevo_tia.spice` with the load's gm and Cgs and the gain-node capacitance printed by `benches/dcop.sp` at the operating point (`signoff sim signoff/clevo.toml dcop --corner C --samples 0`, commit a65a063). RF and Rg are nominal res_high_po values with the range switch taken as a short. The gain-node capacitance is read from the node's impedance at 20 GHz.

| Corner | gm (mS) | Cgs (fF) | C (fF) | m low | m high |
|---|---|---|---|---|---|
| tt | 1.74 | 31.5 | 173 | 0.74 | 2.41 |
| ss_hot | 1.19 | 30.3 | 180 | 0.46 | 1.51 |
| ss_cold | 1.21 | 26.1 | 165 | 0.45 | 1.45 |
| ff_cold | 2.55 | 32.0 | 167 | 1.14 | 3.72 |

RF is 1161 ohm (low) and 3167 ohm (high). Rg is 2332 ohm (low) and 7591 ohm (high). Both ranges run above the open-load values of the plan, and the low range is kept at about a third of the high range's m, as the plan intends. The closed-loop peaking printed by `benches/ac.sp` stays under 1 dB at every corner (0.98 dB, high range, ss_cold).
