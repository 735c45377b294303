# Drawn front end

`clevo_front` is drawn by `layout/clevo_front.py` (`make gds`, writing `build/gds/clevo_front.gds`). Every device is drawn directly in gdstk. The schematic sizes of each TIA's devices are held in one table at the top of the script (`SIZES` for the transistors, `STRIPS` for the res_high_po strips), and the drawing follows them. The gain-control shunt is the `shunt` entry there, and the sides of the filter capacitor's two parts are in `FILTER_CAPS`. The res_high_po strips copy the geometry of the kit's generator, whose fixed widths do not include the widths drawn here.

## Floorplan

Each TIA is drawn as two columns, each holding half of every device of that TIA. The four columns are placed side by side in the order replica, signal, signal, replica, and the two on the right are mirror images of the two on the left. Every device of the signal TIA and of the replica is therefore split ABBA across the same rows, with both centroids on the block's vertical centre line and one half of each device in each orientation. The signal and replica columns are drawn alike, so both TIAs' supply and ground reach their devices by the same paths.

| Device | Schematic | Each half |
|---|---|---|
| Gain device | w=120 l=0.15 nf=12 | 6 fingers of 10 um |
| Cascode | w=48 l=0.15 nf=8 | 4 fingers of 6 um |
| Clamp | w=10 l=0.15 | 1 finger of 5 um |
| Bleed source | w=24 l=0.35 nf=4 | 2 fingers of 6 um |
| Active-inductor load | w=16 l=0.35 nf=2 | 1 finger of 8 um |
| Gain-control shunt | w=16 l=0.15 nf=4 | 2 fingers of 4 um |
| RF switch, nmos and pmos | w=20 nf=2 | 1 finger of 10 um |
| Rg switch, nmos and pmos | w=5 | 1 finger of 2.5 um |
| RFa, RFb, Rga | w=1 | one strip of w=0.5 at the full length |
| Rgb | w=1 l=15 | two strips of w=0.5 l=7.5 in series |
| Degeneration | w=2 l=1 | one strip of w=1 l=1 |

A device with an even finger count gives half its fingers to each half. A device with an odd count gives each half the same number of fingers at half the width. The resistor halves are in parallel, half the width at the full length, because the head of a res_high_po strip adds about 300 Ohm at 1 um width. Strips in series would add one head for each extra piece. With the kit's model at tt, two halves in parallel come within 1.1% of the single strip for RFa, RFb and Rga (RFa 0.6% lower, RFb 0.8% higher), 1.4% above the two-strip Rgb of the first drawing, and 2.9% below the single degeneration strip. LVS merges the halves back into the schematic's devices.

From the bottom, each column holds the gain device, cascode and clamp in one substrate ring, the bleed source and active-inductor load in one n-well ring, the row of RF, Rg and degeneration strips, the gain-control shunt with the nmos range switches in one substrate ring, and the pmos range switches in one n-well ring. The shunt is the row next to the feedback strips. Every transistor row has a one-finger dummy at each end with gate, drain and source on its tap ring, and the resistor row has a dummy strip at each end tied to vss. LVS drops both kinds as shorted dummies.

Each net inside a column has one vertical met3 track. The two columns of a TIA are joined on each of its own nets (`in`, `cas`, `out`, `fb`, `fmid`, `gmid`, `gate`, `src`) by a met4 strap across the block. The straps of both TIAs cross the middle columns, so each has a height of its own, as near the net's devices as the others allow. The replica's input strap runs on to the 600 fF input dummy, and its output strap to the filter resistor, whose height follows it. `lo`, `lo_b`, `gc`, `vcas`, `vbleed`, `vdd` and `vss` run on met2 buses under the whole block, with `gc` a labelled pin. A device pin that has to reach a track outside its own width does so through a met2 neck 0.88 um high rather than at the pin's full height. The script stops with an error when two met2 or met3 shapes of different nets come closer than the spacing rule, or when a strap finds no free height.

The 600 fF input dummy and the filter capacitor are stacked to the right of the replica column, with the filter resistor between them and the replica column. The filter capacitor is drawn as its part on `vss` (13.75 um square), whose bottom plate shares the dummy's met3 plate, and above it the part on `fsup` (10 um square) on a met3 plate of its own, with both top plates joined on met4 (`doc/notes/psrr.md` gives the reason). The range decode sits at the far right, with the supply switch `xsupn`, `xsupp` in its two rings and the `fsup` track running up to that plate.

| Figure | Value |
|---|---|
| Size | 95.8 um by 110.2 um |
| Area, `clevo_front.area_um2` | 10565.4 um² |
| Extracted wiring capacitance, `clevo_front.wiring_fF` | 1140 fF |
| Wiring on `in` | 11.2 fF |
| Wiring on `fb` | 58.8 fF |
| Wiring on `ref_in`, with the run to the input dummy | 44.9 fF |
| `fb` to `tia_out` | 10.1 fF (replica 10.3 fF) |
| `fb` to the middle of the RF bank | 14.7 fF (replica 14.9 fF) |
| `front_bw_high`, worst | 794.8 MHz at ss_hot |

The figures are from `signoff run signoff/clevo_front.toml` at commit 49effa5, which printed SIGNOFF PASS with the bleed-gate fault caught by LVS (40 devices and 12 ports match). The same run at commit e4c9b7a, before the filter capacitor was split, gave 1107 fF of wiring and the same bandwidth within 0.1 MHz. The block is 44% larger than the first drawing (64.3 um by 114.2 um, 7346.7 um²), because each half column carries a full set of tracks.

The picture `doc/clevo_front.png` is written by `make layout-plot`.

## Planted faults

| Patch | Slip in the drawing | Caught by |
|---|---|---|
| `bleed_gate_on_cascode_bias.patch` | the bleed source's gate on the `vcas` track in all four columns, schematic unchanged | LVS of `clevo_front` |
| `replica_dummy_on_output.patch` | the input dummy joined to the replica's output strap, and the schematic alike | `pm_replica_high` (41.8 deg at tt) |
| `rf_switch_on_wrong_phase.patch` | the feedback switches' gates on the opposite phase, and the schematic alike | `zt_high` (60.7 dBOhm at tt) |
| `gain_shunt_signal_off_layout.patch` | the signal columns' shunt gate on a vss track, the replica's on `gc` | applied with `gain_shunt_signal_off.patch`, LVS still matches |

Each was applied with `patch -p1` to a copy of commit 6b223fe and checked with `signoff run signoff/clevo_front.toml --only drc,lvs` (clean and matching for the last three). The two that a row catches were simulated with `signoff sim signoff/clevo.toml ac` and `loop` at tt on patched copies of commit 49effa5, whose drawing is the same. The last was checked together with a schematic half that gives the signal instance `vss` in place of `gc`. `signoff run signoff/clevo_front.toml` at commit 6b223fe printed SIGNOFF PASS with the same figures as at 49effa5.

The shunt's size is set only in `SIZES`. Copies of commit c05d7d1 with the shunt at w=24 nf=6, at w=9 l=0.18 nf=3 and at w=40 nf=4, set there and in the schematic, each drew clean and matched (`--only drc,lvs`).

## Figures that moved

The gain-control shunt (still the placeholder, held off with `gc` at 0 V in the benches) already lowers the schematic's bandwidth. The table compares `signoff sim signoff/clevo.toml ac loop noise --corner tt,ss_hot,ss_cold,ff_cold -j 2` at commit 2682a70, once with `--schematic` and once with the extracted front end, both with the schematic post-amplifier, limiting amplifier, buffer, bias and offset loop. Noise is taken at 85 C. Every locked row holds at every corner. The extracted run repeated at commit c83ba27, with the split filter capacitor, moved no figure by more than 1.2 MHz, 0.1 deg or 0.2 nA.

| Row | Corner | Schematic | Extracted |
|---|---|---|---|
| `zt_high` | tt / ff_cold | 69.19 / 67.75 dBOhm | 69.22 / 67.86 dBOhm |
| `bw_high` | tt / ss_hot | 1209.7 / 965.0 MHz | 976.1 / 794.0 MHz |
| `zt_low` | tt / ff_cold | 60.72 / 59.16 dBOhm | 60.67 / 59.19 dBOhm |
| `bw_low` | tt / ss_hot | 1766.8 / 1371.0 MHz | 1568.5 / 1226.9 MHz |
| `pm_high` | tt / ss_cold | 64.4 / 54.1 deg | 62.1 / 54.8 deg |
| `pm_low` | tt / ss_cold | 61.0 / 53.3 deg | 60.1 / 53.0 deg |
| `pm_replica_high` | ss_cold | 89.5 deg | 82.8 deg |
| `pm_replica_low` | ss_cold | 82.8 deg | 78.7 deg |
| `noise` | tt / ff_cold | 110.2 / 120.2 nA | 111.1 / 120.1 nA |

The stretch row `bw_low_stretch` (1300 MHz) is missed at ss_hot by the extracted block (1226.9 MHz). The schematic with the placeholder shunt meets it with 1371.0 MHz, and the first drawing without the shunt gave 1482 MHz there.

The bandwidth lost to the drawing comes from capacitance across the feedback resistor, as in the first drawing. Capacitance from `fb` to `tia_out` is 10.1 fF, against 5.3 fF in the first drawing. Magic extractions of copies of the drawing without the shunt and without the clamp showed 4.2 fF of it in the shunt and 5.5 fF in the clamp, mostly between the drain and source strips, which run side by side along the whole finger width. Capacitance from `fb` to the middle of the RF bank is 14.7 fF, mostly in the RF switches.

The first interleaved drawing (commit 66994b1) carried each device pin to its track at the pin's full height, so the tall met2 bands of the 10 um switch fingers crossed the neighbouring tracks over their whole height. It gave 951.6 MHz high-range bandwidth at tt with the extracted block (`signoff sim signoff/clevo.toml ac --corner tt`), with 18.8 fF from `fb` to the middle of the RF bank and 11.1 fF from `fb` to `tia_out`. The met2 necks of commit 2682a70 brought them to 14.7 fF and 10.1 fF and the bandwidth to 976.1 MHz.

The offset row was not run on this drawing. The extracted netlist holds one device per finger, so its fixed-seed mismatch draws differ from the schematic's, as they did for the first drawing (3.56 to 4.17 mV at 1 sigma against 3.39 to 3.82 mV, attempts in `doc/notes/offset.md`).

## Resistor length

The kit's Magic technology suggested that extraction reports a res_high_po body 0.16 um longer than drawn, so the bodies were first drawn 0.16 um short. LVS then reported them short, and they are now drawn at the schematic length.
