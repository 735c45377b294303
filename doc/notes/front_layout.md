# Drawn front end

`clevo_front` is drawn by `layout/clevo_front.py` (`make gds`, writing `build/gds/clevo_front.gds`). Every device is drawn directly in gdstk to the schematic's finger count, width and length. The res_high_po strips copy the geometry of the kit's generator, whose fixed widths do not include the 1 um and 2 um of the schematic. The 15 um Rg segment and the 14 um filter resistor are drawn as two strips in series, which LVS merges.

## Floorplan

One `clevo_tia` cell is placed twice, side by side and in the same orientation, so the signal and replica devices of each row sit next to each other. From the bottom, a column holds the gain device, cascode and clamp in one substrate ring, the bleed source and active-inductor load in one n-well ring, the row of RF, Rg and degeneration strips, then the p-channel and n-channel range switches. Every transistor row has a one-finger dummy at each end with gate, drain and source on its tap ring, and the resistor row has a dummy strip at each end tied to vss. LVS drops both kinds as shorted dummies.

The switches sit at the top of the column, away from the gain device, because their drain capacitance across the feedback resistor costs bandwidth (below). The 600 fF input dummy and the 580 fF filter capacitor are stacked beside the replica column, with the filter resistor between them and the replica output. The range decode sits at the far right. `lo`, `lo_b`, `vcas`, `vbleed`, `vdd` and `vss` run on met2 buses under the whole cell, and each net inside a column has one vertical met3 track. The script stops with an error when two met2 or met3 shapes of different nets come closer than the spacing rule.

| Figure | Value |
|---|---|
| Size | 64.3 um by 114.2 um |
| Area, `clevo_front.area_um2` | 7346.7 um² |
| Extracted wiring capacitance, `clevo_front.wiring_fF` | 654 fF |
| Wiring on `in` | 7.5 fF |
| Wiring on `ref_in`, with the run to the input dummy | 37 fF |

The picture `doc/clevo_front.png` is written by `make layout-plot`.

## Figures that moved

The schematic carried estimated wire loads (10 fF on `tia_out` and on the replica output, 5 fF on `ref_out`). They were removed when the cell was drawn, because LVS fails on ideal elements and the extraction replaces them. The table compares the sign-off run of commit 3178e6c (schematic with the estimates) with the sign-off run of commit 835cac7 (capacitance-only extraction of the drawn cell, schematic post-amplifier, buffer and bias). Every row met before is still met.

| Row | Schematic, worst | Extracted, worst | Corner |
|---|---|---|---|
| `bw_high` | 1092 MHz | 955.5 MHz | ss_hot |
| `bw_low` | 1548 MHz | 1482 MHz | ss_hot |
| `pm_high` | 58.3 deg | 62.9 deg | ss_cold |
| `pm_low` | 58.6 deg | 60.0 deg | ss_cold |
| `pm_replica_high` | 87.2 deg | 89.9 deg | ss_cold |
| `pm_replica_low` | 81.2 deg | 82.9 deg | ss_cold |
| `noise` | 101.6 nA | 101.8 nA | ff_cold, 85 C |
| `eye_low` | 0.875 UI | 0.850 UI | ss_hot |
| `overload_eye` | 0.655 UI | 0.641 UI | ss_hot |
| `offset_sigma` | 3.82 mV | 4.17 mV | ss_hot |

At tt the high-range bandwidth fell from 1385 MHz to 1183 MHz. Removing the extracted capacitors one at a time from a copy of the `ac` deck showed that the loss comes from capacitance across the feedback resistor, not from capacitance to ground. The 5.3 fF from `fb` to `tia_out` (mostly inside the clamp) and the 13 fF from `fb` to the middle of the RF bank (mostly inside the RF switches) each cost about 77 MHz. Capacitance from `tia_out` to ground or to the cascode source hardly moves it. A first floorplan with the switches at the bottom of the column gave the same bandwidth at tt and 3.6 deg less high-range margin (67.1 deg against 70.7 deg), and wider source and drain spacing in the switches and the clamp did not reduce the coupling that matters. The same capacitance damps the loop, so the phase margins rose.

The offset row draws its mismatch from fixed seeds. The extracted netlist holds one device per finger, so its draws are not those of the schematic, and the 1 sigma figure rose at every corner (3.56 to 4.17 mV against 3.39 to 3.82 mV). Whether the rise is more than a different draw of ten samples was not examined. The row stays pending with its attempts in `doc/notes/offset.md`.

## Resistor length

The kit's Magic technology suggested that extraction reports a res_high_po body 0.16 um longer than drawn, so the bodies were first drawn 0.16 um short. LVS then reported them short, and they are now drawn at the schematic length.
