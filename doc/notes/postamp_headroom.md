# Post-amplifier headroom

## Design

Each input of `clevo_postamp` drives a pfet_01v8_lvt source follower, which lifts it by one VSG into an nfet_01v8_lvt differential pair with a tail and res_high_po loads to vdd. A second pair of the same kind follows, with its input and output level equal, so the limiting amplifier can repeat the stage. Each follower sits in its own n-well tied to its source, so its VSG carries no body effect. Both nMOS pairs sit in p-wells isolated in deep n-well and tied to their tails. The tails mirror `vbt` (nfet_01v8 diode at 1.56 uA/um, L 1) for their low VDSAT, and the follower sources mirror `vbp`. The instance line keeps its ports and connects `vbt` to the block's `vbn` pin as before, so no other file changes.

| Device | Size | Current at tt | Role |
|---|---|---|---|
| `xsourcep`, `xsourcen` | pfet_01v8_lvt 96/2 | 54 uA | follower current from `vbp` |
| `xfollowp`, `xfollown` | pfet_01v8_lvt 150/0.5 | 54 uA | level shift, 0.36 uA/um |
| `xbypassp`, `xbypassn` | cap_mim_m3_1 44.5 x 44.5 | | 4 pF from each input to its shifted node |
| `xm1t` | nfet_01v8 352/1 | 0.59 mA | first tail |
| `xm1a`, `xm1b` | nfet_01v8_lvt 60/0.18 | | first pair, 4.9 uA/um |
| `xr1a`, `xr1b` | res_high_po 3 x 6.7 | | about 850 Ohm |
| `xn1a`, `xn1b` | cap_mim_m3_1, 12 fF | | first pair's gate-drain capacitance, cancelled across |
| `xm2t` | nfet_01v8 416/1 | 0.72 mA | second tail |
| `xm2a`, `xm2b` | nfet_01v8_lvt 30/0.18 | | second pair, 12 uA/um |
| `xr2a`, `xr2b` | res_high_po 3 x 5.2 | | about 700 Ohm, output near vdd − 0.25 V |
| `xn2a`, `xn2b` | cap_mim_m3_1, 22 fF | | second pair's gate-drain capacitance, cancelled across |

The follower alone has its pole below 1 GHz, because it runs at 54 uA and its node carries the first pair, the well and the source, about 190 fF. Each follower is therefore bypassed by a MIM capacitor from its input to its output. Above the follower's pole the signal passes through the capacitor, whose divider against the shifted node equals the follower's DC gain of 0.955 when the capacitor is 21 times the node. The response then stays within 0.15 dB of its DC gain up to the stages' own roll-off (`mid_db` at 316 MHz, −0.14 dB to +0.01 dB over the corners). The cost is that the TIA output sees the shifted node through the capacitor, about 195 fF at 100 MHz.

The cross-coupled capacitors cancel the pairs' gate-drain capacitance. At the first pair they are held near that capacitance. A larger value lowered the input capacitance at 100 MHz to 168 fF, but its lagging current turns into a negative input conductance near 1 GHz (−84 uS at ss_cold), and the TIA's phase margin did not improve (attempt 5 below).

## DC ladder

From `signoff sim signoff/clevo.toml dcop --corner ss_cold,tt --samples 0` and `dcop --corner ff_cold --at temp=85 --at vdd=1.62 --samples 0` at design commit ff03f60, the whole channel at a 25 uA mean on both inputs in the high range.

| Node or figure | ss_cold | ff, 85 C, 1.62 V | tt |
|---|---|---|---|
| `tia_out`, follower gate (V) | 0.659 | 0.548 | 0.616 |
| shifted node, follower source (V) | 1.289 | 0.789 | 1.040 |
| first tail `t1` (V) | 0.588 | 0.238 | 0.419 |
| first output `s1a` (V) | 1.357 | 1.401 | 1.546 |
| second tail `t2` (V) | 0.610 | 0.761 | 0.853 |
| output `postp` (V) | 1.366 | 1.397 | 1.547 |
| follower source VSD − VDSAT (mV) | 177 | 587 | 557 |
| follower VSD − VDSAT (mV) | 1237 | 683 | 961 |
| first tail VDS − VDSAT (mV) | 498 | 104 | 303 |
| first pair VDS − VDSAT (mV) | 700 | 1045 | 1034 |
| second tail VDS − VDSAT (mV) | 520 | 626 | 737 |
| second pair VDS − VDSAT (mV) | 665 | 475 | 566 |
| follower current (uA) | 46 | 57 | 54 |
| first and second tail current (mA) | 0.55, 0.66 | 0.57, 0.72 | 0.59, 0.73 |
| post-amplifier DC gain at the 25 uA mean, at zero light (dB) | 24.74, 24.69 | 16.89, 16.98 | 21.45, 21.51 |

The two headroom limits sit at opposite ends of the follower. At ss_cold the source needs its VDSAT of about 0.16 V plus 150 mV from the 1.62 V supply, so the shifted node must stay below 1.31 V and the follower's VSG below 0.65 V over a 0.66 V input. At ff, 85 C and 1.62 V the input falls to 0.52 V to 0.55 V, and the shifted node must still carry the first pair's VGS (about 0.58 V at 5 uA/um) and the first tail's VDSAT (0.13 V from `vbt`), so the VSG must stay above about 0.2 V. The pfet_01v8_lvt VSG falls by 0.39 V to 0.45 V between those two conditions at a fixed density, so the window closes unless the follower runs at low density. The measured VSG is 0.63 V at ss_cold and 0.24 V at ff and 85 C, which leaves 177 mV for the source and 104 mV for the first tail. The second stage's level comes from the resistor drop alone, so it keeps 470 mV or more everywhere.

Follower VSG from a scratch deck of two followers per size at an ideal current, run with `signoff sim` at ss_cold and at ff_cold with temp 85 and vdd 1.62, gate at 0.6 V:

| Length (um) | Density (uA/um) | VSG at ss_cold (V) | VSG at ff, 85 C, 1.62 V (V) |
|---|---|---|---|
| 0.35 | 0.4 | 0.532 | 0.103 |
| 0.35 | 1.6 | 0.616 | 0.218 |
| 0.35 | 3.2 | 0.670 | 0.295 |
| 0.5 | 0.2 | 0.608 | 0.191 |
| 0.5 | 0.4 | 0.647 | 0.242 |
| 1 | 0.1 | 0.669 | 0.272 |

L 0.5 reaches the window at 0.2 to 0.4 uA/um, where L 0.35 needs 1.6 to 3.2 uA/um. At the same current the L 0.5 device therefore has about ten times the gate area, which the offset needs, and it was chosen.

## Figures per corner

`signoff sim signoff/clevo.toml postamp --corner tt,ss_hot,ss_cold,ff_cold --samples 0` at ff03f60, with the buffer and 100 fF per side as the load and the inputs at 0.62 V.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Gain (dB) | 21.47 | 21.66 | 24.76 | 21.12 |
| −3 dB bandwidth (MHz) | 2713 | 2267 | 2606 | 3346 |
| Peaking (dB) | 0 | 0.01 | 0.14 | 0 |
| Supply current (mA) | 1.422 | 1.373 | 1.302 | 1.481 |
| Output level (V) | 1.547 | 1.339 | 1.366 | 1.755 |
| Output level below vdd (V) | 0.253 | 0.281 | 0.254 | 0.225 |
| First output level below vdd (V) | 0.254 | 0.287 | 0.262 | 0.221 |
| Input capacitance at 100 MHz (fF) | 197 | 197 | 196 | 193 |

The gain shift between zero light and the 25 uA mean is 0.048 dB to 0.054 dB at the four corners (`dcop`, row `postamp_gain_shift`), since both pairs have tails and the followers keep their current when the input falls by 79 mV.

At the crossings of `benches/crossings.toml` (`signoff sim build/crossings/crossings.toml dcop postamp --samples 0`, same commit) every post-amplifier device stays in saturation. The least margins are 78.7 mV on the first tail at `ff_high_rc_hot_1v62`, where `tia_out` is lowest (0.524 V), and 157 mV on the follower source at `ss_low_rc_cold`, where it is highest (0.680 V). The gain at the three crossings with low resistors at 85 C is 17.0 dB (`ff_hot_1v62`) and 17.3 dB (`ss_low_rc_hot`), against 10 dB with the first structure, because the resistor corner lowers both drops and the pairs' gm/ID falls with temperature. The output level stays 0.19 V to 0.32 V below vdd at every crossing.

In the channel at the four corners with `--samples 0` (`signoff sim signoff/clevo.toml eye overload powerup link` on the netlist of ff03f60), the low-range eye opens 0.978 UI to 0.988 UI, `link` decides both rates with no bit error at tt and ss_hot with 248 mV and 300 mV of margin, and the overload eye opens 0.674 UI at ss_hot. The channel draws 5.51 mA at tt in `dcop`, against 5.72 mA with the first structure.

## Choice of structure

Two structures keep a tail on the first stage. The one built lifts the inputs with pMOS followers into nMOS pairs. The other keeps pfet_01v8_lvt pairs throughout, with resistor loads to vss and pMOS followers at the output. Its input pair meets the same ss_cold limit as the followers above, a VSG of 0.65 V or less for 150 mV on its tail, which pfet_01v8_lvt reaches at L 0.35 only below about 2 uA/um. A 0.5 mA first stage then needs pairs about 125 um wide, whose gate and Miller capacitance (an estimate of 250 fF to 400 fF) would sit on the TIA output with no follower to hide it, at a gm/ID near 10. At ff and 85 C the same pair's source sits near 0.76 V, so its resistor drop must stay under about 0.65 V while the next pMOS pair needs that level low. The follower structure puts the low-density pMOS devices where only their DC level and mismatch matter, and all gain in nMOS pairs at gm/ID 15 to 18, so it was built.

## Attempts

Each attempt's netlist was put in place of `ip/clevo_postamp.spice` on a scratch copy at commit ff03f60 and run with the benches of that commit: `postamp` and `ac loop` at the four sign-off corners with `--samples 0`, `dcop` at ss_cold and at ff_cold with temp 85 and vdd 1.62, `dcop --corner tt` with its 10 samples, and `postamp --corner tt --samples 30` for the block's own offset. Gain and bandwidth are the least over the four corners, the phase margin is the least of `pm_low` (ss_cold in every case), the supply current and input capacitance are at tt.

| Attempt | Change | Gain (dB) | Bandwidth (MHz) | Supply (mA) | Input capacitance (fF) | Source at ss_cold (mV) | First tail at ff, 85 C (mV) | `pm_low` (deg) | `bw_low` (MHz) | Offset, row at tt (mV) | Offset, block, 30 samples (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first structure | pMOS pair, diode-tracked loads (design commit 9d813b3) | 15.4 | 1909 | 1.649 | 153 | tail 51.8 | pair −105.8 | 60.0 | 1482 | 4.03 | 2.73 |
| 1 | followers 80/0.35 at 2 uA/um from 120/1 sources, pairs 50/0.18 and 30/0.18, no bypass | 22.9 | 1273 | 1.544 | 8 | 185 | 103 | 66.4 | 1890 | 4.82 | 4.28 |
| 2 | followers 32/0.35 from 48/1 sources, 1.6 pF bypass, pairs 40/0.18 and 36/0.18 | 20.9 | 2671 | 1.493 | 113 | 185 | 79 | 63.3 | 1476 | 5.01 | 6.13 |
| 3 | followers 150/0.5 from 96/2 sources, 4 pF bypass, pairs 60/0.18 and 30/0.18 (netlist of ff03f60) | 21.1 | 2267 | 1.422 | 197 | 177 | 104 | 54.5 | 1333 | 1.80 | 3.19 |
| 4 | as 3, sources 48/1, first pair 48/0.18, 3.5 pF bypass | 21.0 | 2436 | 1.440 | 167 | 164 | 95 | 57.0 | 1393 | 3.43 | 4.21 |
| 5 | as 3, first stage at 0.64 mA, cross capacitors 24 fF on the first pair and 26 fF on the second | 21.0 | 2218 | 1.476 | 168 | 177 | 99 | 54.0 | 1400 | 1.79 | 3.22 |

Attempt 1 meets every headroom row, but the follower's pole with the first pair's gate on its node holds the bandwidth to 1.27 GHz. Attempt 2 bypasses the followers and meets gain and bandwidth with the least TIA load, but its small pMOS followers and first pair leave 6.1 mV of offset. Attempt 3 grows the followers at the same current for area, at lower density, and keeps the rows met at the cost of TIA load. Attempts 4 and 5 lower that load by shrinking the sources and the first pair, or by cancelling more of the first pair's Miller capacitance. Attempt 4 buys 2.4 degrees of phase margin for 1.0 mV more offset, and attempt 5 buys nothing. The netlist keeps attempt 3.

## What it costs

The TIA output now carries about 45 fF more than with the first structure. With `ac` and `loop` at the four corners (`signoff sim signoff/clevo.toml ac loop noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0` at ff03f60), the least phase margins are 57.4 deg (`pm_high`) and 54.5 deg (`pm_low`) at ss_cold against 62.9 deg and 60.0 deg before, the least `bw_low` is 1333 MHz and the least `bw_high` 876 MHz at ss_hot against 1482 MHz and 956 MHz. At the eight crossings `pm_low` is 54.5 deg or more and `bw_low` 1323 MHz or more. Every locked row holds, with about half the former margin on phase.

The noise row reads 112.5 nA at tt and 122.5 nA at ff_cold, both at 85 C, against 94.8 nA at tt before, within its 300 nA limit. The followers' low gm passes their sources' noise below the bypass corner.

The offset row reads 1.80 mV to 1.97 mV 1 sigma at the four corners (`dcop`, 10 samples each). Those 10 samples draw kindly. The block bench over 30 samples gives 3.19 mV for the post-amplifier alone, against 2.73 mV for the first structure on the same bench, and with the TIA's share near 1.9 mV a channel sigma near 3.7 mV is the better estimate. A scratch deck of matched pairs at 60 samples gives 2.28 mV for the first pair (nfet_01v8_lvt 60/0.18) and 1.4 mV for the followers (pfet_01v8_lvt 150/0.5) at ideal currents, and the sources add about 0.6 mV through the followers' gm. A larger first pair lowers the offset only by loading the TIA further.

The two 4 pF bypass capacitors take about 4000 um², about half of the drawn front end. Their bottom plates and the followers' n-wells are estimated at 45 fF on each shifted node.

## First structure

The first structure had a pfet_01v8_lvt pair with its tail to vdd and resistor-over-diode loads to vss. With `tia_out` at 0.66 V and a 0.76 V pair VSG at ss_cold, its tail kept 52 mV of VDS − VDSAT against 150 mV and the second tail 108 mV. At ff, 85 C and 1.62 V the pair's threshold fell to 0.11 V while the diode-tracked load held its drain up, so the pair ran in triode (−106 mV) and the gain fell from 15 dB to 10 dB. No load value mends both, because the load raises the pair's drain and the second tail's source together (`doc/notes/crossings.md`).
