# Clevo

Clevo is the photodetector front end of a fibre-to-the-office receiver on SKY130. It converts the current of a 600 fF photodiode, reached through a 1 nH bond wire, into a differential signal for the clock and data recovery that follows. One die runs at 622 Mb/s in the high range (66 dBOhm, 500 MHz) or at 1.25 Gb/s in the low range (58 dBOhm, 1 GHz), on 1.62 V to 1.98 V and from −40 C to 85 C.

The gain stage of its shunt-feedback TIA is loaded by an active inductor, a pFET with a res_high_po resistor Rg from its drain to its gate. Its inductance is Rg·Cgs/gm, hundreds of nanohenries that no spiral could give on chip. The range pin switches the feedback resistor and Rg together through transmission gates, so each range has its own peaking factor. A replica TIA sets the slicing reference. A two-stage post-amplifier, whose inputs are lifted by pFET followers so that every stage keeps its headroom, feeds a four-stage limiting amplifier, and two source followers drive 100 fF per side with a limited swing near 0.5 Vpp. Every block is kit transistors, res_high_po resistors and MIM capacitors.

## Block diagram

```
              1 nH, Q 20
 photodiode ──────┬─ in ──[ clevo_tia signal ]── tia_out ──────────┐
 600 fF       fb ─┘        RF bank, active-inductor load           ├─[ clevo_postamp ]─[ clevo_limamp ]─[ clevo_buffer ]── outp, outn
                                                                   │   followers and      4 stages         2 followers      100 fF each
                                                                   │   2 stages
 ref_in ──┬─ 600 fF dummy ─[ clevo_tia replica ]── RC ── ref_out ──┘
 ref_fb ──┘
 range_hi ── decode ── transmission gates in both TIAs (RF bank and Rg together)
 ibias ──[ clevo_bias ]── mirror gate voltages to every block
```

| Block | File | Contents |
|---|---|---|
| `clevo_tia` | `ip/clevo_tia.spice` | nfet_01v8_lvt gain device and cascode, degenerated active inductor with switched Rg, bleed source, switched res_high_po feedback bank, overload clamp |
| `clevo_front` | `ip/clevo_front.spice`, drawn by `layout/clevo_front.py` | signal and replica TIAs, 600 fF dummy on `ref_in`, replica RC filter, range decode |
| `clevo_postamp` | `ip/clevo_postamp.spice` | pfet_01v8_lvt source followers with 4 pF bypass capacitors, then two nfet_01v8_lvt pairs with tails and res_high_po loads to vdd |
| `clevo_limamp` | `ip/clevo_limamp.spice` | four nfet_01v8_lvt pairs with tails and res_high_po loads to vdd, cross-coupled MIM capacitors against the Miller load, the last stage setting the limited swing |
| `clevo_buffer` | `ip/clevo_buffer.spice` | two nfet_01v8_lvt source followers with 0.6 mA sinks |
| `clevo_bias` | `ip/clevo_bias.spice` | diode on `ibias`, NMOS and PMOS references, cascode bias, MIM bypass on every bias net |
| `clevo` | `ip/clevo.spice` | top level, joins `fb` to `in` and `ref_fb` to `ref_in` |

| Pin | Function |
|---|---|
| `in` | photodiode input, current into the pin |
| `ref_in` | replica input, takes the average photocurrent |
| `outp`, `outn` | differential output, 100 fF per side |
| `range_hi` | 1 selects the high range, 0 the low range |
| `ibias` | 50 uA reference current into the bias diode |
| `vdd`, `vss` | supply, 1.62 V to 1.98 V |

## Results

The datasheet for users of the IP is `doc/datasheet.md`. Its tables are written by `make datasheet` from the sign-off runs of commit 51c8fb0, and its curves by the plot targets that it names.

Every figure below is from the sign-off run `signoff run signoff/clevo.toml` of commit 51c8fb0, whose circuits and layout are those of commit 835cac7 and give the same figures. In that run `clevo_front` is the capacitance-only extraction of its drawn layout, and the post-amplifier, buffer and bias are schematic. signoff's own table marks these rows "met on the schematic", because not every block of the run is drawn, and its log notes that the other three blocks are "simulated from the SPICE netlist, with no layout extracted". The worst case is taken over the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, −40 C) and ff_cold (1.98 V, −40 C), and over 10 fixed-seed mismatch samples where a row has them.

| Row | Limit | Worst | Where | Range over corners | Netlist | Status |
|---|---|---|---|---|---|---|
| High range transimpedance | 66 dBOhm or more | 67.75 dBOhm | ff_cold | 67.75 to 70.40 | extracted front end | met |
| High range −3 dB bandwidth | 500 MHz or more | 955.5 MHz | ss_hot | 955.5 to 1333.9 | extracted front end | met |
| Low range transimpedance | 58 dBOhm or more | 59.16 dBOhm | ff_cold | 59.16 to 62.43 | extracted front end | met |
| Low range −3 dB bandwidth | 1000 MHz or more | 1482 MHz | ss_hot | 1482 to 2420 | extracted front end | met |
| Low range bandwidth, stretch | 1300 MHz or more | 1482 MHz | ss_hot | 1482 to 2420 | extracted front end | met |
| Signal loop phase margin, high range | 50 deg or more | 62.9 deg | ss_cold | 62.9 to 79.9 | extracted front end | met |
| Signal loop phase margin, low range | 50 deg or more | 60.0 deg | ss_cold | 60.0 to 71.3 | extracted front end | met |
| Replica loop phase margin, high range | 50 deg or more | 89.9 deg | ss_cold | 89.9 to 97.1 | extracted front end | met |
| Replica loop phase margin, low range | 50 deg or more | 82.9 deg | ss_cold | 82.9 to 89.1 | extracted front end | met |
| Input noise, 1 to 500 MHz, high range, 85 C | 300 nA or less | 101.8 nA | ff_cold | 92.9 to 101.8 | extracted front end | met |
| Eye, low range, 1.25 Gb/s PRBS7, 50 uApp, every sample | 0.7 UI or more | 0.850 UI | ss_hot | 0.850 to 0.986 | extracted front end | met |
| Eye, high range, 2 mApp overload, stretch | 0.5 UI or more | 0.641 UI | ss_hot | 0.641 to 0.895 | extracted front end | met, but see below |
| Power at tt | 26 mW or less | 10.3 mW | tt | | extracted front end | met |
| Settling after the supply ramp, from the ramp's start | 2 us or less | 1.007 us | ss_hot | 0.991 to 1.007 | extracted front end | met |
| Bit errors, PRBS7 in both ranges, tt | 0 | 0 | tt | | extracted front end | met |
| Bit errors, PRBS7 in both ranges | 0 | 0 | every corner | | extracted front end | met |
| Model against transistors, high range bandwidth | 10% or less | 1.47% | ff_cold | 0.09 to 1.47 | Verilog-A model against the extracted front end | met |
| Model against transistors, low range bandwidth | 10% or less | 0.49% | ff_cold | 0.07 to 0.49 | Verilog-A model against the extracted front end | met |

The model rows compare the −3 dB frequency from the photocurrent to `outp − outn` of the Verilog-A model, fitted at each corner, with that of the transistors (see the model section below).

The overload eye row is met by its figure, but the channel does not decide the 2 mApp pattern. Above about 0.5 mA the TIA output folds back, so with `ref_in` at the pattern mean of 1 mA a one settles about 50 mV below zero and the eye's zero crossings come from edge overshoot alone. The project's stretch row below decides that waveform at zero (design review O1).

The project adds rows for the plan's budgets, for one crossing of the corners and for the overload decisions. Six binding rows are not met and are listed in `signoff/pending` with their reasons, and the stretch row is printed in every run. The post-amplifier and buffer rows come from their block benches, which hold no front end.

| Budget row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Gain device VDS − VDSAT | 150 mV or more at ss_cold | 156.7 mV | ss_cold | extracted front end | met |
| Cascode VDS − VDSAT | 150 mV or more at ss_cold | 320.6 mV | ss_cold | extracted front end | met |
| Post-amplifier first tail VDS − VDSAT | 150 mV or more at ss_cold | 51.8 mV | ss_cold | extracted front end | missed |
| Post-amplifier second tail VDS − VDSAT | 150 mV or more at ss_cold | 107.5 mV | ss_cold | extracted front end | missed |
| Post-amplifier first pair VSD − VDSAT, ff at 85 C and 1.62 V | 0 mV or more | −105.8 mV | ff, 85 C, 1.62 V | extracted front end | missed |
| Channel offset at the TIA output, 1 sigma | 3.5 mV or less | 4.17 mV | ss_hot | extracted front end | missed |
| Post-amplifier gain | 20 dB or more | 15.4 dB | ss_hot | schematic | missed |
| Post-amplifier bandwidth | 2000 MHz or more | 1909 MHz | ss_cold | schematic | missed |
| Buffer bandwidth into 100 fF | 4000 MHz or more | 4910 MHz | ss_hot | schematic | met |
| Bit errors at 2 mApp overload, high range, stretch | 0 | 64 of 127 | every corner | extracted front end | missed (stretch) |

Against the schematic with estimated wire loads (sign-off run of commit 3178e6c), the drawn front end loses 13% of its high-range bandwidth to capacitance across the feedback resistor, and its phase margins rise. `doc/notes/front_layout.md` compares every row that moved.

![Transimpedance at tt](doc/zt_tt.png)

The transimpedance above is written by `make zt-plot` (extracted front end, tt, commit 835cac7). The high range dips by 1.6 dB near 450 MHz before the active inductor's peaking lifts it back to 1.2 dB below its low-frequency value near 840 MHz.

![Low-range eye at tt](doc/eye_low_tt.png)

The eye above is written by `make eye-plot` (extracted front end, tt, no mismatch, commit 835cac7, 0.983 UI).

## Layout of the front end

`clevo_front` is drawn by a gdstk script, `layout/clevo_front.py` (`make gds`). The signal and replica TIAs are one cell placed twice side by side, with dummy fingers and dummy resistor strips at every row's ends, the two MIM capacitors beside the replica, and the range decode at the far right. `signoff run signoff/clevo_front.toml` of commit 835cac7 judges it on its own:

| Check | Result |
|---|---|
| DRC, KLayout's deck and Magic's full rules | no error |
| LVS, netgen against `ip/clevo_front.spice` | match |
| Size, `clevo_front.area_um2` | 64.3 um by 114.2 um, 7346.7 um² |
| Extracted wiring capacitance | 654 fF |
| High-range bandwidth of the extracted front end alone, 500 MHz or more | 955.5 MHz at ss_hot (1183 tt, 1173 ss_cold, 1334 ff_cold) |
| Planted layout fault (bleed gate on the cascode bias track) | caught by LVS |

![Layout of clevo_front](doc/clevo_front.png)

The picture is written by `make layout-plot` from the GDS of commit 835cac7.

## Behavioural model

`model/clevo.va` is a Verilog-A model of the channel (module `clevo_model`, pins `in`, `ref_in`, `outp`, `outn`, `range_hi`, `vdd`, `vss`), compiled by `make model` with OpenVAF into `build/model/clevo.osdi` and loaded through `[spice] osdi` in `signoff/clevo.toml`. It holds the photodiode and bond wire, the shunt-peaked transfer of each range with two pole-zero pairs, the replica and its filter, the post-amplifier and buffer poles, limiting at the transistors' swings, and input noise for `.noise`. Its parameters are fitted anew at every corner by the command bench `model` (`python3 -m clevo.modelbench`), which simulates the transistors through signoff's header and netlist, fits the model with `clevo/modelfit.py` and simulates it. The equations, the fit and its failures are in `doc/notes/model.md`. In the sign-off run of commit 51c8fb0 the model's channel bandwidth is within 1.47% of the transistors' in the high range and 0.49% in the low range at every corner, and its input noise within 5%.

The model runs the long records that the transistors cannot. `make eyes-model` draws its PRBS15 eyes, and `make sensitivity` estimates the sensitivity from the model's PRBS15 eye against the transistors' `.noise` rms at Q = 7.03: 3.84 uApp at worst in the high range (tt) and 8.12 uApp in the low range (ff_cold), an estimate because ngspice's devices are silent in a transient (commit fffaaf8, `doc/notes/model_records.md`).

Two planted circuit faults are caught in that run. The replica dummy on the replica output fails `pm_replica_high` (37.0 deg at ss_cold), and the feedback switch on the wrong decode phase fails `zt_high` (59.16 dBOhm at ff_cold) and moves the model's fitted zt, m and tau in both ranges (design review F2).

## Set-up and use

The project needs ngspice 45, OpenVAF, Magic, netgen and KLayout, Python 3.11 with gdstk, and `signoff`, the project's sign-off command, which judges every configuration in `signoff/`. Only a run that ends in SIGNOFF PASS is signed off. `signoff run signoff/clevo_front.toml` ends in SIGNOFF PASS. Until the budgets are met, `signoff run signoff/clevo.toml` ends in SIGNOFF OPEN, with every open item listed in `signoff/pending`. The PDK is taken from `$PDK_ROOT` (sky130A). On a fresh machine of this kind, the first command runs the channel at typical and writes its eye plot, and the second installs what the tests use and passes them:

```
python3 -m pip install -r requirements.txt && make eye-plot
bash .ci/run
```

`.ci/run` installs `make` and `patch` from Debian and the Python packages of `requirements.txt`, runs the first command above on its clean checkout, then runs `make test`, which is `python3 -m pytest -q tests`, then `make gds` and `make model`, then `signoff run` on every configuration in `signoff/`. `signoff/clevo.toml` loads the drawn front end's GDS and the compiled model for every bench, so every target that simulates runs `make gds` and `make model` first. Other targets are `make sim BENCH=ac CORNER=ss_cold` for one bench at one corner, `make crossings` for every bench at the crossings of the corners (results in `doc/notes/crossings.md`), `make layout-plot` for the picture of the drawn front end, `make datasheet` for the tables of the datasheet (after `signoff run` of both configurations, whose runs it names by the checked-out commit unless `RUN` and `FRONT_RUN` are given), `make zt-plot`, `make noise-plot`, `make eye-plot-worst` and `make overload-plot` for its curves, `make tables` for the gm/ID tables, `make patterns` for the PRBS sources, and `make eyes-model` and `make sensitivity` for the behavioural model's PRBS15 eyes and sensitivity estimates (results in `doc/notes/model_records.md`).

Three targets take minutes and stay outside `make test`:

| Target | Wall time | Run |
|---|---|---|
| `make eyes-model` | 139 s | commit 67a53ab |
| `make sensitivity` | 394 s | commit fffaaf8 |
| `make crossings` | about 70 min on two cores | commit 49ae70a, before the offset row took 100 samples, which add an estimated 3 min |

## Contents

| Folder | Contents |
|---|---|
| `ip/` | the circuits, one subcircuit a file |
| `benches/` | ngspice testbenches: `ac`, `loop`, `noise`, `eye`, `overload`, `link`, `powerup`, `dcop`, the front-end bench `front`, block benches `postamp` and `buffer`, and the decks `model` and `model_check` of the model bench; `crossings.toml`, the corners of `make crossings` |
| `benches/patterns/` | PRBS photocurrent sources, generated by `clevo.prbs` (see the Makefile) |
| `clevo/` | Python: gm/ID tables and look-up, peaking and sizing, waveform reader, eye, bit decision, PRBS writer, plots, the model fit and its bench, the datasheet generator |
| `clevo/tables/` | gm/ID, gm/Cgg and delay tables, generated by `clevo.gmid` |
| `layout/` | the gdstk script that draws `clevo_front`, and its plot |
| `model/` | the Verilog-A model of the channel |
| `signoff/` | the sign-off configurations of the channel (`clevo.toml`) and of the drawn front end (`clevo_front.toml`), the copies of the locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table and the design notes |

The references are "Design and Fabrication of 0.25 um CMOS TIA Using Active Inductor Shunt Peaking" (Cho and Lim) and "Design of Optical Receiver Using Independent-Gate-Mode Double-Gate MOSFETs" (Kim, Jeong, Park and Shin), both in Korean.
