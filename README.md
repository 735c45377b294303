# Clevo

Clevo is the photodetector front end of a fibre-to-the-office receiver on SKY130. It converts the current of a 600 fF photodiode, reached through a 1 nH bond wire, into a differential signal for the clock and data recovery that follows. One die runs at 622 Mb/s in the high range (66 dBOhm, 500 MHz) or at 1.25 Gb/s in the low range (58 dBOhm, 1 GHz), on 1.62 V to 1.98 V and from −40 C to 85 C.

The gain stage of its shunt-feedback TIA is loaded by an active inductor, a pFET with a res_high_po resistor Rg from its drain to its gate. Its inductance is Rg·Cgs/gm, hundreds of nanohenries that no spiral could give on chip. The range pin switches the feedback resistor and Rg together through transmission gates, so each range has its own peaking factor. A replica TIA sets the slicing reference. A two-stage post-amplifier, whose inputs are lifted by pFET followers so that every stage keeps its headroom, feeds a four-stage limiting amplifier, and two source followers drive 100 fF per side with a limited swing near 0.5 Vpp. An offset-cancellation loop integrates `outp − outn` and drives a current into the replica input until the output's mean is zero, so the slicing level follows the mean photocurrent from 10 uApp to 2 mApp with nothing on `ref_in`. Every block is kit transistors, res_high_po resistors and MIM capacitors.

## Block diagram

```
              1 nH, Q 20
 photodiode ──────┬─ in ──[ clevo_tia signal ]── tia_out ──────────┐
 600 fF       fb ─┘        RF bank, active-inductor load           ├─[ clevo_postamp ]─[ clevo_limamp ]─[ clevo_buffer ]─┬─ outp, outn
                                                                   │   followers and      4 stages         2 followers    │  100 fF each
                                                                   │   2 stages                                           │
 ref_in ──┬─ 600 fF dummy ─[ clevo_tia replica ]── RC ── ref_out ──┘                                                      │
 ref_fb ──┘      ▲                                                                                                        │
                 └──────────── injected current ◄──[ clevo_dcoc ]◄── integral of outp − outn ─────────────────────────────┘
 dcoc_en ─────────────────────────────────────────────────┘
 range_hi ── decode ── transmission gates in both TIAs (RF bank and Rg together), and the loop's range settings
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
| `clevo_dcoc` | `ip/clevo_dcoc.spice` | res_high_po sense resistors on `outp` and `outn`, a weak-inversion transconductor into a gate-oxide integrating capacitor, a degenerated pFET injection into the replica input with an offset sink, reset while disabled or unbiased, range settings and a fast acquisition mode |
| `clevo` | `ip/clevo.spice` | top level, joins `fb` to `in` and `ref_fb` to `ref_in`, closes the offset-cancellation loop from the outputs to `ref_in` |

| Pin | Function |
|---|---|
| `in` | photodiode input, current into the pin |
| `ref_in` | replica input; left open with the loop on, takes the average photocurrent with the loop off |
| `outp`, `outn` | differential output, 100 fF per side |
| `range_hi` | 1 selects the high range, 0 the low range |
| `dcoc_en` | 1 closes the offset-cancellation loop; 0 holds its integrator in reset with no current into `ref_in` |
| `ibias` | 50 uA reference current into the bias diode |
| `vdd`, `vss` | supply, 1.62 V to 1.98 V |

## Results

The datasheet for users of the IP is `doc/datasheet.md`. Its tables are written by `make datasheet` from the sign-off runs of the CI run of commit 0c00eff, and its curves by the plot targets that it names.

Every figure below is from `signoff run signoff/clevo.toml` in the CI run of commit 0c00eff (a clean clone with an empty HOME). The CI runs of commits d64504e and f9d5fa9, whose circuits are the same, gave the same figures. In that run `clevo_front` is the capacitance-only extraction of its drawn layout, and the post-amplifier, limiting amplifier, buffer and bias are schematic. signoff's own table marks these rows "met on the schematic", because not every block of the run is drawn, and its log notes that the other four blocks are "simulated from the SPICE netlist, with no layout extracted". The worst case is taken over the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, −40 C) and ff_cold (1.98 V, −40 C), and over 10 fixed-seed mismatch samples where a row has them.

| Row | Limit | Worst | Where | Range over corners | Netlist | Status |
|---|---|---|---|---|---|---|
| High range transimpedance | 66 dBOhm or more | 67.75 dBOhm | ff_cold | 67.75 to 70.40 | extracted front end | met |
| High range −3 dB bandwidth | 500 MHz or more | 875.1 MHz | ss_hot | 875.1 to 1274.3 | extracted front end | met |
| Low range transimpedance | 58 dBOhm or more | 59.16 dBOhm | ff_cold | 59.16 to 62.43 | extracted front end | met |
| Low range −3 dB bandwidth | 1000 MHz or more | 1333 MHz | ss_hot | 1333 to 2177 | extracted front end | met |
| Low range bandwidth, stretch | 1300 MHz or more | 1333 MHz | ss_hot | 1333 to 2177 | extracted front end | met |
| Signal loop phase margin, high range | 50 deg or more | 57.5 deg | ss_cold | 57.5 to 73.8 | extracted front end | met |
| Signal loop phase margin, low range | 50 deg or more | 54.6 deg | ss_cold | 54.6 to 66.6 | extracted front end | met |
| Replica loop phase margin, high range | 50 deg or more | 90.0 deg | ss_cold | 90.0 to 97.1 | extracted front end | met |
| Replica loop phase margin, low range | 50 deg or more | 82.9 deg | ss_cold | 82.9 to 89.0 | extracted front end | met |
| Input noise, 1 to 500 MHz, high range, 85 C | 300 nA or less | 120.8 nA | ff_cold | 106.6 to 120.8 | extracted front end | met |
| Eye, low range, 1.25 Gb/s PRBS7, 50 uApp, every sample | 0.7 UI or more | 0.934 UI | ss_hot, sample 4 | 0.934 to 0.983 | extracted front end | met |
| Eye, high range, 2 mApp overload, stretch | 0.5 UI or more | not measured | every corner | | extracted front end | missed (stretch), see below |
| Power at tt | 26 mW or less | 11.8 mW | tt | | extracted front end | met |
| Settling after the supply ramp, from the ramp's start | 2 us or less | 1.226 us | ss_cold | 1.055 to 1.226 | extracted front end | met |
| Bit errors, PRBS7 in both ranges, tt | 0 | 0 | tt | | extracted front end | met |
| Bit errors, PRBS7 in both ranges | 0 | 0 | every corner | | extracted front end | met |
| Model against transistors, high range bandwidth | 10% or less | 1.22% | ss_cold | 0.10 to 1.22 | Verilog-A model against the extracted front end | met |
| Model against transistors, low range bandwidth | 10% or less | 2.69% | ss_cold | 0.55 to 2.69 | Verilog-A model against the extracted front end | met |

The model rows compare the −3 dB frequency from the photocurrent to `outp − outn` of the Verilog-A model, fitted at each corner, with that of the transistors (see the model section below).

The channel does not decide the 2 mApp overload pattern. Above about 0.5 mA the TIA output folds back, so with `ref_in` at the pattern mean of 1 mA a one settles below the replica output and every bit decides as a zero (64 errors in 127 bits at every corner, from `clevo.decide` in the same run's logs). The eye script counts the zero crossings against the pattern's transitions, finds that they do not follow the data (62, 64, 60 and 30 crossings against 64 at tt, ss_hot, ss_cold and ff_cold), and gives no figure, so both stretch rows on that waveform read as not measured (design review O1 and V3). The offset-cancellation loop, which sets the slicing level from the output, is the planned mend.

The project adds rows for the plan's budgets, the new blocks, supply current and supply rejection. Seven binding rows are not met and are listed in `signoff/pending` with their reasons. The post-amplifier, limiting amplifier and buffer rows come from block benches, and the headroom rows from `dcop`, the whole channel at a 25 uA mean in the high range. The post-amplifier and limiting-amplifier benches take the TIA output levels at 20 uApp and 2 mApp in each range from a copy of the front end, drive the signal side from a source at those levels and the reference side through a copy of the replica filter, and read the limited swing as settled levels at the ends of the bits. The buffer bench runs at the limiting amplifier's output level.

| Budget row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Gain device VDS − VDSAT | 150 mV or more at ss_cold | 156.7 mV | ss_cold | extracted front end | met |
| Cascode VDS − VDSAT | 150 mV or more at ss_cold | 320.6 mV | ss_cold | extracted front end | met |
| Post-amplifier follower sources, followers, tails and pairs, VDS − VDSAT | 150 mV or more at ss_cold | 177.2 mV (follower source) | ss_cold | extracted front end | met |
| The same devices at ff, 85 C, 1.62 V | 0 mV or more | 103.8 mV (first tail) | ff, 85 C, 1.62 V | extracted front end | met |
| Post-amplifier gain shift, zero light to 25 uA mean, high range | 1 dB or less | 0.054 dB | tt | extracted front end | met |
| Channel offset at the TIA output, 1 sigma of 100 samples | 3.5 mV or less | 4.27 mV | ss_hot | extracted front end | missed |
| Post-amplifier gain, limiting amplifier as load | 20 dB or more | 21.1 dB | ff_cold | schematic | met |
| Post-amplifier bandwidth, limiting amplifier as load | 2000 MHz or more | 2560 MHz | ss_hot | schematic | met |
| Limiting amplifier gain, buffer as load | 20 dB or more | 32.0 dB | ff_cold | schematic | met |
| Limiting amplifier bandwidth, buffer as load | 2000 MHz or more | 2432 MHz | ss_hot | schematic | met |
| Limited swing at `outp − outn`, ±1 mV at the post-amplifier input | 400 to 800 mVpp | 442.8 mVpp | ff_cold | schematic | met |
| Limited swing at `outp − outn`, ±300 mV at the post-amplifier input | 400 to 800 mVpp | 496.0 to 660.3 mVpp | ff_cold, ss_hot | schematic | met |
| Limiting amplifier supply current at tt | 1.3 mA or less | 1.05 mA | tt | schematic | met |
| Channel supply current at tt with no light | 7.2 mA or less | 6.38 mA | tt | extracted front end | met |
| Buffer bandwidth into 100 fF | 4000 MHz or more | 4910 MHz | ss_hot | schematic | met |
| Supply ripple over `outp − outn`, both ranges, 10 MHz, 300 MHz and worst from 1 MHz to 1 GHz (six rows) | 20 dB or more | −55.6 dB (high range, worst) | ss_cold | extracted front end | missed |
| Bit errors at 2 mApp overload, high range, stretch | 0 | not measured (64 of 127 in the log) | every corner | extracted front end | missed (stretch) |

The supply rejection rows refer the ripple at `outp − outn` to the input, as the photocurrent that gives the same output, in uA per volt of supply ripple. The worst rows miss near 1 GHz because the replica's filter takes the supply ripple off `ref_out` above its 55 MHz corner while `tia_out` keeps the TIA's own (`doc/notes/psrr.md`).

The restructured post-amplifier loads the TIA output with about 195 fF instead of 153 fF, so against the run of commit 51c8fb0 the worst high-range bandwidth fell from 955.5 MHz to 875.1 MHz, the low range from 1482 MHz to 1333 MHz, and the signal loops' margins from 62.9 and 60.0 deg to 57.5 and 54.6 deg, all at their worst corners. The input noise rose from 101.8 nA to 120.8 nA with the followers' noise. The low-range eye, now taken behind the limiting amplifier, rose from 0.850 UI to 0.934 UI at its worst sample. `doc/notes/postamp_headroom.md` and `doc/notes/limamp_first_cut.md` give the design of both blocks, and `doc/notes/crossings.md` their figures at eight crossings of the corners.

![Transimpedance at tt](doc/zt_tt.png)

The transimpedance above is written by `make zt-plot` (extracted front end, tt, commit 835cac7, with the first-phase post-amplifier). The high range dips by 1.6 dB near 450 MHz before the active inductor's peaking lifts it back to 1.2 dB below its low-frequency value near 840 MHz.

![Low-range eye at tt](doc/eye_low_tt.png)

The eye above is written by `make eye-plot` (extracted front end, tt, no mismatch, commit 0c00eff, 0.985 UI, with the limiting amplifier).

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

`model/clevo.va` is a Verilog-A model of the channel (module `clevo_model`, pins `in`, `ref_in`, `outp`, `outn`, `range_hi`, `vdd`, `vss`), compiled by `make model` with OpenVAF into `build/model/clevo.osdi` and loaded through `[spice] osdi` in `signoff/clevo.toml`. It holds the photodiode and bond wire, the shunt-peaked transfer of each range with two pole-zero pairs, the replica and its filter, three poles that stand for the post-amplifier, limiting amplifier and buffer, limiting at the transistors' swings, and input noise for `.noise`. Its parameters are fitted anew at every corner by the command bench `model` (`python3 -m clevo.modelbench`), which simulates the transistors through signoff's header and netlist, fits the model with `clevo/modelfit.py` and simulates it. The equations, the fit and its failures are in `doc/notes/model.md`. In the CI run of commit 0c00eff the model's channel bandwidth is within 1.22% of the transistors' in the high range and 2.69% in the low range at every corner. Its high-range input noise is within 5%, but its low-range noise reads 12% to 19% low since the post-amplifier was restructured (within 5% in the run of commit 51c8fb0), a difference not yet traced. The model needed no stage of its own for the limiting amplifier to meet its rows.

The model runs the long records that the transistors cannot. `make eyes-model` draws its PRBS15 eyes, and `make sensitivity` estimates the sensitivity from the model's PRBS15 eye against the transistors' `.noise` rms at Q = 7.03: 3.84 uApp at worst in the high range (tt) and 8.12 uApp in the low range (ff_cold), an estimate because ngspice's devices are silent in a transient (commit fffaaf8, `doc/notes/model_records.md`). Both records were made on the first-phase forward path, without the limiting amplifier, and have not been rerun.

Three planted circuit faults are caught in the CI run of commit 0c00eff. The replica dummy on the replica output fails `pm_replica_high` (36.9 deg at ss_cold), the feedback switch on the wrong decode phase fails `zt_high` (59.16 dBOhm at ff_cold) and moves the model's fitted zt, m and tau in both ranges (design review F2), and the limiting amplifier's second-stage neutralizing capacitors on the opposite drains fail `limamp_bw` (1277 MHz at ss_hot).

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
| `make crossings` | about 70 min on two cores | commit 49ae70a, before the offset row took 100 samples and before `supply`, `limamp` and `psrr` joined its block benches; the whole target has not been run since |

## Contents

| Folder | Contents |
|---|---|
| `ip/` | the circuits, one subcircuit a file |
| `benches/` | ngspice testbenches: `ac`, `loop`, `noise`, `eye`, `overload`, `link`, `powerup`, `dcop`, the front-end bench `front`, block benches `postamp`, `limamp` and `buffer`, the supply current `supply` and the supply rejection `psrr`, and the decks `model` and `model_check` of the model bench; `crossings.toml`, the corners of `make crossings` |
| `benches/patterns/` | PRBS photocurrent sources, generated by `clevo.prbs` (see the Makefile) |
| `clevo/` | Python: gm/ID tables and look-up, peaking and sizing, waveform reader, eye, bit decision, PRBS writer, plots, the model fit and its bench, the datasheet generator |
| `clevo/tables/` | gm/ID, gm/Cgg and delay tables, generated by `clevo.gmid` |
| `layout/` | the gdstk script that draws `clevo_front`, and its plot |
| `model/` | the Verilog-A model of the channel |
| `signoff/` | the sign-off configurations of the channel (`clevo.toml`) and of the drawn front end (`clevo_front.toml`), the copies of the locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table and the design notes |

The references are "Design and Fabrication of 0.25 um CMOS TIA Using Active Inductor Shunt Peaking" (Cho and Lim) and "Design of Optical Receiver Using Independent-Gate-Mode Double-Gate MOSFETs" (Kim, Jeong, Park and Shin), both in Korean.
