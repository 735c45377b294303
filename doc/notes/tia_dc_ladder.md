# TIA DC ladder

The signal TIA's operating point at the four corners, printed by `benches/dcop.sp` on the schematic (`signoff sim signoff/clevo.toml dcop --corner C --samples 0`, design commit 407ca47). Both inputs carry 25 uA, the mean of a 50 uApp pattern, and the high range is selected. Headroom is VDS − VDSAT from the device's operating point.

| Node or figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `in` (V) | 0.695 | 0.697 | 0.745 | 0.687 |
| cascode source (V) | 0.261 | 0.292 | 0.237 | 0.239 |
| cascode gate `vcas` (V) | 1.047 | 1.095 | 1.053 | 1.005 |
| `tia_out`, gain node (V) | 0.616 | 0.606 | 0.658 | 0.620 |
| load source, after degeneration (V) | 1.598 | 1.482 | 1.538 | 1.700 |
| gain device current (mA) | 1.28 | 1.00 | 0.84 | 1.70 |
| active-inductor current (mA) | 0.56 | 0.33 | 0.20 | 0.91 |
| bleed current (mA) | 0.70 | 0.65 | 0.61 | 0.77 |
| gain device headroom (mV) | 145 | 159 | 159 | 145 |
| cascode headroom (mV) | 204 | 139 | 319 | 262 |
| active-inductor VSG (V) | 0.98 | 0.88 | 0.88 | 1.08 |
| loop gain at 1 MHz, high range (dB) | 22.1 | 22.0 | 23.5 | 22.0 |

The loop gain is read from `benches/loop.sp` in the sign-off run of the same commit.

## Gain device moved to nfet_01v8_lvt

With an nfet_01v8 gain device `in` sat at 0.81 V at ss_cold and `tia_out` at 0.73 V, against the 0.65 V of the plan's ladder. The post-amplifier's PMOS pair then left its tail at 0.19 V of VSD and stage 1 lost a third of its current. The gain device was changed to nfet_01v8_lvt at the same size (120/0.15), which lowers the ladder by about 70 mV (0.745 V at ss_cold). The structure is unchanged.

## Cascode bias after the change

Lowering `tia_out` without moving `vcas` left the cascode with 16 mV of headroom at ss_hot. The cascode was widened to 48 um (25 uA/um, lower VDSAT), its bias replica in `clevo_bias` was scaled to the same density, and the replica's triode device was narrowed to 1.6 um so that the cascode source sits near 0.24 V to 0.29 V. Both stacked devices now keep 150 mV at ss_cold and at least 139 mV elsewhere.

## Load current against the supply

The active-inductor current still moves 4.5 to 1 from ss_cold to ff_cold, because its VSG follows the supply and the 360 ohm degeneration takes only a third of the change. The bleed source carries the balance (0.61 mA to 0.77 mA), so the loop gain stays between 22 dB and 24 dB, above the plan's 18 dB (A of 8), at every corner.
