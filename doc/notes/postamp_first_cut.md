# Post-amplifier, first cut

This note records the block as first cut, measured in its own testbench with ideal references. Its tails, references and stage-1 loads have changed since, and `postamp_headroom.md` and `offset.md` describe the present design. The testbench now uses the bias tree as transistors.

`clevo_postamp` is two resistively loaded differential stages. Stage 1 is a pfet_01v8_lvt pair (W 80 um, L 0.35 um) with a 0.8 mA PMOS tail mirrored from `vbp` and res_high_po loads to vss. Stage 2 is an nfet_01v8_lvt pair (W 24 um, L 0.15 um) with a 0.8 mA NMOS tail mirrored from `vbn` and res_high_po loads to vdd. Both inversions together make the gain from (inp − inn) to (outp − outn) positive (the bench reads a phase of −0.05° at 1 MHz).

This first cut does not meet the block's targets. The rows that miss, and why, are under Failures.

## Ports

| Pin | Connects to | Note |
|---|---|---|
| `inp` | `ref_out` | replica side |
| `inn` | `tia_out` | signal side |
| `outp`, `outn` | `clevo_buffer` follower gates | positive gain from inp − inn |
| `vbp`, `vbn` | bias tree | 50 uA references, tails at 5 and 6.25 uA/um |
| `vdd`, `vss` | supply | |

## Sizing

| Device | Size | Reason |
|---|---|---|
| stage 1 tail | pfet_01v8_lvt 160/0.5, nf 16 | 0.8 mA from `vbp` at 5 uA/um |
| stage 1 pair | pfet_01v8_lvt 80/0.35, nf 16, own n-well on the tail node | offset and tail headroom against input capacitance |
| stage 1 loads | res_high_po 1.41 x 9.5 um | stage 2 input level near 0.95 V at tt |
| stage 2 tail | nfet_01v8 128/0.5, nf 16 | 0.8 mA from `vbn` at 6.25 uA/um |
| stage 2 pair | nfet_01v8_lvt 24/0.15, nf 4, p-well on the tail node | low gate-source voltage, small load on the stage 1 node |
| stage 2 loads | res_high_po 2.85 x 7.5 um | output level near 1.43 V at tt for the followers |
| wire loads | 3 fF on tails, 5 fF on stage 1 outputs, 8 fF on outputs | estimates, removed once the block is drawn |

The stage 2 pair's body is tied to its tail node, so the layout needs the pair in deep n-well. The stage 1 pair sits in its own n-well tied to its sources for the same reason.

## Measured figures

All figures are from `benches/postamp.sp` run with `signoff sim` on the schematic, with an input common mode of 0.62 V unless a column says otherwise. Headroom is VDS − VDSAT from the operating point. The pair rows (`pair1_headroom_mv`, `pair2_headroom_mv`) and `sink_headroom_mv` (the bench's follower sinks) are extra prints of the same kind.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `gain_db` | 19.3 | 16.5 | 26.6 | 21.6 |
| `bw_mhz` | 1704 | 1805 | 1000 | 1649 |
| `tail1_headroom_mv` | 312 | 80 | 70 | 546 |
| `tail2_headroom_mv` | 150 | 137 | −12 | 152 |
| `pair1_headroom_mv` | 21 | −58 | 373 | 157 |
| `pair2_headroom_mv` | 1027 | 733 | 1104 | 1336 |
| `sink_headroom_mv` | 403 | 126 | 239 | 718 |
| `out_cm_v` | 1.434 | 1.187 | 1.288 | 1.681 |
| stage 1 output level (V) | 0.946 | 1.013 | 0.824 | 0.840 |
| `supply_ma` | 1.50 | 1.45 | 1.21 | 1.53 |
| input capacitance (fF per input) | 156 | 158 | 128 | 154 |

Input capacitance (`cin_ff`) is taken at 100 MHz with differential drive, which is the larger of the two cases that the TIA can present.

At input common modes of 0.55 V and 0.75 V (`--at vcm=0.55,0.75`):

| Corner | vcm | gain_db | bw_mhz | tail1 | tail2 | pair1 | out_cm_v | supply_ma |
|---|---|---|---|---|---|---|---|---|
| tt | 0.55 | 15.6 | 2353 | 358 | 164 | −58 | 1.432 | 1.52 |
| tt | 0.75 | 22.9 | 1237 | 211 | 117 | 180 | 1.438 | 1.46 |
| ss_hot | 0.55 | 11.9 | 2643 | 114 | 156 | −140 | 1.184 | 1.47 |
| ss_hot | 0.75 | 22.8 | 1047 | −1 | 72 | 131 | 1.199 | 1.38 |
| ss_cold | 0.55 | 26.5 | 1037 | 126 | 21 | 266 | 1.256 | 1.30 |
| ss_cold | 0.75 | 22.3 | 1054 | −27 | −81 | 620 | 1.480 | 0.77 |
| ff_cold | 0.55 | 19.9 | 1922 | 602 | 166 | 74 | 1.680 | 1.55 |
| ff_cold | 0.75 | 22.8 | 1472 | 437 | 124 | 313 | 1.685 | 1.49 |

Headroom columns are in mV.

Mismatch, tt, `--samples 10`: `offset_mv` spans −7.6 to 8.9 mV with a sigma of 5.6 mV. Over the same samples `gain_db` spans 17.8 to 19.8 dB and `bw_mhz` 1601 to 1984 MHz.

Supply current is 1.45 to 1.53 mA where both tails are saturated, short of 1.6 mA because each tail runs at a lower VDS than its reference diode.

## Failures

**Stage 1 tail headroom at ss_cold (70 mV against 150 mV).** At ss_cold `vbp` sits 0.87 V below vdd, which leaves the 160/0.5 tail with a VDSAT of 0.20 V (0.30 V at ss_hot). With the pair's sources at 0.62 V plus its VSG, the tail keeps 150 mV only if the pair's VSG is 0.65 V or less at 0.4 mA. A sweep of the pair alone at ss_cold put that at a width near 300 um, or 200 um at 0.25 mA per side (a 270 um device already carries 300 fF of gate). No width that the TIA's gain node can carry meets it. The fix is outside this block: a PMOS reference for this tail at a lower current density (a wider `vbp` diode, or a second PMOS reference), or a higher input level from the TIA.

**Stage 1 to stage 2 level window.** The stage 1 output must sit high enough for the stage 2 tail (about 1.0 V at ss_cold with the nfet_01v8_lvt pair) and low enough for the stage 1 pair (about 0.75 V at ss_hot). From ss_cold to ss_hot the pair's VSG falls by about 140 mV and the stage 2 VGS by about 50 mV, so the window closes. Raising the stage 1 loads to 10.5 um lifted the stage 2 tail at ss_cold to 47 mV but drove the stage 1 pair into triode at tt (−55 mV, 16.0 dB) and ss_hot (−127 mV, 12.7 dB). Lowering them to 8 um gave 21.6 dB at tt with the stage 2 tail at 36 mV. The 9.5 um value is the middle of that trade. A fix needs a level shift or a stage 2 whose input level follows the stage 1 pair, which changes the structure.

**Gain and bandwidth (19.3 dB and 1.70 GHz at tt).** The stage 1 output pole sets the bandwidth. The pair's drain junctions and gate-drain overlap at 80 um, the stage 2 gates and the 2.5 kOhm load it needs for its DC level give about 1.7 GHz. An earlier cut with a 60 um pair and a 12/0.15 stage 2 pair reached 2.6 GHz at 17.2 dB. The gain is low because the pair sits near triode at tt, which puts its own output resistance across the load (about 2 kOhm against 2.5 kOhm in that cut).

**Offset (5.6 mV sigma against about 2.7 mV).** With stage 1 near triode its gain is low, so stage 2 refers a large share to the input. The earlier 60 um cut read a stage 1 gain of 2.1 to 2.6 over its 10 samples, with a 3.6 mV sigma of threshold difference in the stage 1 pair and 7.0 mV in the stage 2 pair. That points to a stage 1 pair of about 125 um for its 2.5 mV share, which puts the input capacitance near 240 fF, and to a stage 1 gain of 5 or more before stage 2 fits in 1 mV.

## Not run

Transient, noise, the ss_hot and ff_cold mismatch runs, and any run with the TIA or the bias tree as transistors. Input capacitance with single-ended drive was not measured.
