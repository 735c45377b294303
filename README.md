# Clevo

Clevo is the photodetector front end of a fibre-to-the-office receiver on SKY130. It converts the current of a 600 fF photodiode, reached through a 1 nH bond wire, into a differential signal for the clock and data recovery that follows. One die runs at 622 Mb/s in the high range (66 dBOhm, 500 MHz) or at 1.25 Gb/s in the low range (58 dBOhm, 1 GHz), on 1.62 V to 1.98 V and from −40 C to 85 C.

The gain stage of its shunt-feedback TIA is loaded by an active inductor, a pFET with a res_high_po resistor Rg from its drain to its gate. Its inductance is Rg·Cgs/gm, hundreds of nanohenries that no spiral could give on chip. The range pin switches the feedback resistor and Rg together through transmission gates, so each range has its own peaking factor. A replica TIA sets the slicing reference. A two-stage post-amplifier, whose inputs are lifted by pFET followers so that every stage keeps its headroom, feeds a four-stage limiting amplifier, and two source followers drive 100 fF per side with a limited swing near 0.5 Vpp. An offset-cancellation loop integrates `outp − outn` and drives a current into the replica input until the output's mean is zero, so the slicing level follows the mean photocurrent from 10 uApp to 2 mApp with nothing on `ref_in`. A copy of that injected current, which equals the mean photocurrent at balance, drives one control voltage `gc` onto a shunt across each TIA's feedback bank, so both TIAs stay monotonic and inside the post-amplifier's input window up to the 2.29 mA ones of a 2 mApp pattern at a 9 dB extinction ratio. Every block is kit transistors, res_high_po resistors and MIM capacitors.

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
 gc ◄──────────── copy of the net injected current ◄── clevo_dcoc; drives the shunt across the RF bank of both TIAs
 range_hi ── decode ── transmission gates in both TIAs (RF bank and Rg together), and the loop's range settings
 ibias ──[ clevo_bias ]── mirror gate voltages to every block
```

| Block | File | Contents |
|---|---|---|
| `clevo_tia` | `ip/clevo_tia.spice` | nfet_01v8_lvt gain device and cascode, degenerated active inductor with switched Rg, bleed source, switched res_high_po feedback bank, nfet_01v8_lvt gain-control shunt across the bank on `gc`, overload clamp |
| `clevo_front` | `ip/clevo_front.spice`, drawn by `layout/clevo_front.py` | signal and replica TIAs, 600 fF dummy on `ref_in`, replica RC filter, range decode |
| `clevo_postamp` | `ip/clevo_postamp.spice` | pfet_01v8_lvt source followers with 4 pF bypass capacitors, then two nfet_01v8_lvt pairs with tails and res_high_po loads to vdd |
| `clevo_limamp` | `ip/clevo_limamp.spice` | four nfet_01v8_lvt pairs with tails and res_high_po loads to vdd, cross-coupled MIM capacitors against the Miller load, the last stage setting the limited swing |
| `clevo_buffer` | `ip/clevo_buffer.spice` | two nfet_01v8_lvt source followers with 0.6 mA sinks |
| `clevo_bias` | `ip/clevo_bias.spice` | diode on `ibias`, NMOS and PMOS references, cascode bias, MIM bypass on every bias net |
| `clevo_dcoc` | `ip/clevo_dcoc.spice` | res_high_po sense resistors on `outp` and `outn`, a weak-inversion transconductor into a gate-oxide integrating capacitor, a degenerated pFET injection into the replica input with an offset sink and a five-unit overload bank that joins with the gain control, a clamp on the net injected current, reset at the net current's null from a replica of the driver and injection, range settings, a fast acquisition mode, and the gain control `gc` fed forward from a copy of the net injected current |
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

The datasheet for users of the IP is `doc/datasheet.md`. Its tables are written by `make datasheet` from the sign-off runs of the CI run of commit 5841e3b, and its curves by the plot targets that it names.

Every figure below is from `signoff run signoff/clevo.toml` in the CI run of commit 5841e3b (a clean clone beside `../shared` with an empty HOME: exit 0, 230 tests passed, lock PASS, `clevo` SIGNOFF OPEN with 68 of 74 spec items passed and every failing one in `signoff/pending`, faults 4 of 4 caught, `clevo_front` SIGNOFF PASS). The whole of `.ci/run` took 52 minutes on 8 cores, the `clevo` spec check 46 of them, with two cores busy with `make acquisition` for most of the run, against the aim of 30 minutes. In that run `clevo_front` is the capacitance-only extraction of its drawn layout, and the post-amplifier, limiting amplifier, buffer, bias and offset-cancellation loop are schematic, so signoff's own table marks every row "met on the schematic" or "missed on the schematic". The worst case is taken over the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, −40 C) and ff_cold (1.98 V, −40 C), and over the fixed-seed mismatch samples where a row has them.

The rows of the specification run in the mode that it names: the low-range eye ("no offset cancellation"), power and start-up with `dcoc_en` low and `ref_in` at the pattern mean, the others with the loop off as in the first phase. The overload eye runs with the loop on.

| Row | Limit | Worst | Where | Range over corners | Netlist | Status |
|---|---|---|---|---|---|---|
| High range transimpedance | 66 dBOhm or more | 67.75 dBOhm | ff_cold | 67.75 to 70.40 | extracted front end | met |
| High range −3 dB bandwidth | 500 MHz or more | 875.0 MHz | ss_hot | 875.0 to 1274.8 | extracted front end | met |
| Low range transimpedance | 58 dBOhm or more | 59.16 dBOhm | ff_cold | 59.16 to 62.43 | extracted front end | met |
| Low range −3 dB bandwidth | 1000 MHz or more | 1333 MHz | ss_hot | 1333 to 2177 | extracted front end | met |
| Low range bandwidth, stretch | 1300 MHz or more | 1333 MHz | ss_hot | 1333 to 2177 | extracted front end | met |
| Signal loop phase margin, high range | 50 deg or more | 57.5 deg | ss_cold | 57.5 to 73.8 | extracted front end | met |
| Signal loop phase margin, low range | 50 deg or more | 54.6 deg | ss_cold | 54.6 to 66.6 | extracted front end | met |
| Replica loop phase margin, high range | 50 deg or more | 92.0 deg | ss_cold | 92.0 to 98.5 | extracted front end | met |
| Replica loop phase margin, low range | 50 deg or more | 84.4 deg | ss_cold | 84.4 to 90.3 | extracted front end | met |
| Input noise, 1 to 500 MHz, high range, 85 C | 300 nA or less | 120.6 nA | ff_cold | 106.4 to 120.6 | extracted front end | met |
| Eye, low range, 1.25 Gb/s PRBS7, 50 uApp, every sample, loop off | 0.7 UI or more | 0.934 UI | ss_hot sample 4 | 0.934 to 0.983 | extracted front end | met |
| Eye, high range, 2 mApp overload, stretch, loop on | 0.5 UI or more | not measured | every corner | | extracted front end | missed (stretch) |
| Power at tt, loop off | 26 mW or less | 11.8 mW | tt |  | extracted front end | met |
| Settling after the supply ramp, loop off | 2 us or less | 1.246 us | ss_cold | 1.054 to 1.246 | extracted front end | met |
| Bit errors, PRBS7 in both ranges, tt | 0 | 0 bits | tt |  | extracted front end | met |
| Bit errors, PRBS7 in both ranges | 0 | 0 bits | every corner | | extracted front end | met |
| Model against transistors, high range bandwidth | 10% or less | 1.21 % | ss_cold | 0.12 to 1.21 | Verilog-A model against the extracted front end | met |
| Model against transistors, low range bandwidth | 10% or less | 2.69 % | ss_cold | 0.51 to 2.69 | Verilog-A model against the extracted front end | met |

The same locked rows with the loop on and `ref_in` open, and the loop's own rows, are the project's:

| Row | Limit | Worst | Where | Range over corners | Netlist | Status |
|---|---|---|---|---|---|---|
| High range transimpedance, loop on | 66 dBOhm or more | 68.10 dBOhm | ff_cold | 68.10 to 71.06 | extracted front end | met |
| High range −3 dB bandwidth, loop on | 500 MHz or more | 839.7 MHz | ss_hot | 839.7 to 1226.3 | extracted front end | met |
| Low range transimpedance, loop on | 58 dBOhm or more | 59.35 dBOhm | ff_cold | 59.35 to 62.94 | extracted front end | met |
| Low range −3 dB bandwidth, loop on | 1000 MHz or more | 1302 MHz | ss_hot | 1302 to 2146 | extracted front end | met |
| Signal loop phase margin, high range, loop on | 50 deg or more | 57.5 deg | ss_cold | 57.5 to 73.8 | extracted front end | met |
| Signal loop phase margin, low range, loop on | 50 deg or more | 54.6 deg | ss_cold | 54.6 to 66.6 | extracted front end | met |
| Replica loop phase margin, high range, loop on | 50 deg or more | 92.3 deg | ss_cold | 92.3 to 98.7 | extracted front end | met |
| Replica loop phase margin, low range, loop on | 50 deg or more | 84.7 deg | ss_cold | 84.7 to 90.6 | extracted front end | met |
| Input noise, 1 to 500 MHz, high range, 85 C, loop on | 300 nA or less | 127.4 nA | ff_cold | 110.7 to 127.4 | extracted front end | met |
| Noise with the loop on over the loop off | 10% or less | 5.63 % | ff_cold | 4.01 to 5.63 | extracted front end | met |
| Offset-cancellation loop-gain phase margin, both ranges | 60 deg or more | 67.7 deg | ff_cold | 67.7 to 86.6 | extracted front end | met |
| Closed-loop high-pass corner, both ranges | 100 kHz or less | 36.6 kHz | ss_cold | 7.9 to 36.6 | extracted front end | met |
| Movement toward balance 1 us after an off-balance start | 0.2 uA or more | 0.29 uA | ss_hot | 0.29 to 0.80 | extracted front end | met |
| Residual offset at outp − outn, each of 100 samples | 4.6 mV or less | 4.11 mV | ff_cold sample 87 | 0.10 to 4.11 | extracted front end | met |
| Bit errors at 10 and 50 uApp, both ranges, ref_in open | 0 | 0 bits | every corner | | extracted front end | met |
| Bit errors at 10 uApp, low range, ff_cold, every of 10 samples | 0 | 0 bits | every sample | | extracted front end | met |
| Bit errors at 2 mApp, high range, ref_in open | 0 | 37 bits | ss_hot | 11 to 37 | extracted front end | missed, pending |
| Bit errors at 2 mApp, low range, ref_in open | 0 | 51 bits | ss_hot | 8 to 51 | extracted front end | missed, pending |
| Eye at 2 mApp, high range, loop on | 0.5 UI or more | not measured | | | extracted front end | not measured, pending |
| Model against transistors, loop corner, high range | 10% or less | 9.90 % | ss_cold | 4.97 to 9.90 | Verilog-A model against the extracted front end | met |
| Model against transistors, loop corner, low range | 10% or less | 5.92 % | ss_cold | 2.67 to 5.92 | Verilog-A model against the extracted front end | met |
| Model against transistors, input noise, high range | 10% or less | 2.45 % | ff_cold | 0.54 to 2.45 | Verilog-A model against the extracted front end | met |
| Model against transistors, input noise, low range | 10% or less | 1.58 % | tt | 0.75 to 1.58 | Verilog-A model against the extracted front end | met |
| Model against transistors, TIA output 0 to 2 mA, high range | 10% or less | 0.22 % | ff_cold | 0.08 to 0.22 | Verilog-A model against the extracted front end | met |
| Model against transistors, TIA output 0 to 2 mA, low range | 10% or less | 0.23 % | ss_hot | 0.16 to 0.23 | Verilog-A model against the extracted front end | met |

With the loop on the high-range bandwidth falls from 875.0 to 839.7 MHz at ss_hot and the low range from 1333 to 1302 MHz, with the loop's block on the replica input and the outputs; which part of it costs the bandwidth was not traced. The loop's corner is largest at ss_cold in the high range, where the gain after the TIA is largest, and its smallest corner over the corners is 3.3 kHz (ss_hot). The channel decides 10 uApp and 50 uApp in both ranges with nothing on `ref_in`, and the low-range 10 uApp case at every mismatch sample at ff_cold. At 2 mApp the TIA's fold-back leaves the threshold at the loop's duty null near the ones' level, where the dips of long runs of ones cross it, so 8 to 51 bits of 127 decide wrong and the overload eye is rejected by the eye script (`doc/notes/range.md`). Those rows stay pending for gain control in the TIAs.

Three rows of the project's budgets are not met besides those: the channel offset at the TIA output with the loop off, 4.27 mV 1 sigma at ss_hot against 3.5 mV (the loop cancels it in use, and `dcoc_offset` holds the residual), and the worst supply rejection of both ranges at 1 GHz, 210.3 and 235.4 uA/V at ss_hot against 100 uA/V. Since the replica filter's capacitor was split with a part switched to the supply in the high range (commit c83ba27), the high range's worst figure is 66.1 to 79.0 uA/V over the corners and meets, while the low range's is 138.2 to 229.2 uA/V (`signoff sim` with the extracted front end, not yet a sign-off run). The supply rejection rows now refer the ripple at `outp − outn` to the input through the channel's transimpedance, run with the loop on, and meet 100 uA/V at 10 MHz and 300 MHz at every corner (`doc/notes/psrr.md`). Every other budget row (headroom at ss_cold and at ff, 85 C, 1.62 V, post-amplifier and limiting amplifier gain, bandwidth and settled limited swing, buffer bandwidth, supply current) is met; the datasheet lists each.

The planted faults are all caught: the replica dummy on the replica output fails `pm_replica_high`, the feedback switch on the wrong decode phase fails `zt_high`, the limiting amplifier's crossed neutralizing capacitors fail `limamp_bw`, and the loop's swapped sense resistors fail `dcoc_loop` (a margin of −180 deg, the sign of positive feedback).

![Transimpedance at tt](doc/zt_tt.png)

The transimpedance above is written by `make zt-plot` (extracted front end, tt, commit 835cac7, with the first-phase post-amplifier). The high range dips by 1.6 dB near 450 MHz before the active inductor's peaking lifts it back to 1.2 dB below its low-frequency value near 840 MHz.

![Low-range eye at tt](doc/eye_low_tt.png)

The eye above is written by `make eye-plot` (extracted front end, tt, no mismatch, commit 0c00eff, 0.985 UI, with the limiting amplifier).

## Layout of the front end

`clevo_front` is drawn by a gdstk script, `layout/clevo_front.py` (`make gds`). Each TIA is drawn as two half columns that hold half of each of its devices, placed replica, signal, signal, replica with the right pair mirrored, so every device of both TIAs is split ABBA across the same rows. The gain-control shunt sits beside the feedback strips, dummy fingers and dummy resistor strips end every row, the two MIM capacitors sit beside the replica and the range decode at the far right. `signoff run signoff/clevo_front.toml` of commit 49effa5 judges it on its own:

| Check | Result |
|---|---|
| DRC, KLayout's deck and Magic's full rules | no error |
| LVS, netgen against `ip/clevo_front.spice` | match |
| Size, `clevo_front.area_um2` | 95.8 um by 110.2 um, 10565.4 um² |
| Extracted wiring capacitance | 1140 fF |
| High-range bandwidth of the extracted front end alone, 500 MHz or more | 794.8 MHz at ss_hot (976.8 tt, 916.3 ss_cold, 1165.9 ff_cold) |
| Planted layout fault (bleed gate on the cascode bias track) | caught by LVS |

![Layout of clevo_front](doc/clevo_front.png)

The picture is written by `make layout-plot` from the GDS of commit 49effa5. The floorplan, the halves and the figures that moved are in `doc/notes/front_layout.md`.

## Behavioural model

`model/clevo.va` is a Verilog-A model of the channel (module `clevo_model`, pins `in`, `ref_in`, `outp`, `outn`, `range_hi`, `dcoc_en`, `vdd`, `vss`), compiled by `make model` with OpenVAF into `build/model/clevo.osdi` and loaded through `[spice] osdi` in `signoff/clevo.toml`. It holds the photodiode and bond wire, the shunt-peaked transfer of each range with two pole-zero pairs, both TIAs' large-signal DC transfer with its fold-back, the replica and its filter, three poles that stand for the post-amplifier, limiting amplifier and buffer, limiting at the transistors' swings, an input-referred offset, input noise for `.noise` with a band-pass term for the followers' bump, and the offset-cancellation loop (integrator with reset, range-switched clamp and fast mode, injection into the replica). Its parameters are fitted anew at every corner by the command bench `model` (`python3 -m clevo.modelbench`), which simulates the transistors and the loop's block alone through signoff's header and netlist, fits the model with `clevo/modelfit.py` and simulates it. The equations, the fit and its failures are in `doc/notes/model.md`. In the CI run of commit 5841e3b the model's channel bandwidth is within 1.21% (high) and 2.69% (low) of the transistors', its input noise within 2.45% and 1.58%, its TIA output at 2 mA within 0.23%, and its loop corner within 9.90% and 5.92%, at every corner.

The model runs the long records that the transistors cannot. `make acquisition` records the loop's acquisition at the largest and smallest loop gain of the fits (`doc/notes/acquisition.md`): on the final loop (commit 3f06f00) only the range change at 10 uApp at the largest gain is acquired within 1 ms, so the acquisition budget is listed in `signoff/pending`. `make eyes-model` draws its PRBS15 eyes with the loop on (0.992 UI low range and 0.994 UI high range at 50 uApp, commit c142932, on fits of the loop's first cut), and `make sensitivity` estimates the sensitivity from the model's PRBS15 eye against the transistors' `.noise` rms at Q = 7.03: 3.84 uApp at worst in the high range (tt) and 8.12 uApp in the low range (ff_cold), an estimate because ngspice's devices are silent in a transient (commit fffaaf8, `doc/notes/model_records.md`). The sensitivity was made on the first-phase forward path, without the limiting amplifier or the loop, and has not been rerun.

## Set-up and use

The project needs ngspice 45, OpenVAF, Magic, netgen and KLayout, Python 3.11 with gdstk, and `signoff`, the project's sign-off command, which judges every configuration in `signoff/`. Only a run that ends in SIGNOFF PASS is signed off. `signoff run signoff/clevo_front.toml` ends in SIGNOFF PASS. Until the budgets are met, `signoff run signoff/clevo.toml` ends in SIGNOFF OPEN, with every open item listed in `signoff/pending`. The PDK is taken from `$PDK_ROOT` (sky130A). On a fresh machine of this kind, the first command runs the channel at typical and writes its eye plot, and the second installs what the tests use and passes them:

```
python3 -m pip install -r requirements.txt && make eye-plot
bash .ci/run
```

`.ci/run` installs `make` and `patch` from Debian and the Python packages of `requirements.txt`, runs the first command above on its clean checkout, then runs `make test`, which is `python3 -m pytest -q tests`, then `make gds` and `make model`, then `signoff run` on every configuration in `signoff/`. `signoff/clevo.toml` loads the drawn front end's GDS and the compiled model for every bench, so every target that simulates runs `make gds` and `make model` first. Other targets are `make sim BENCH=ac CORNER=ss_cold` for one bench at one corner, `make crossings` for every bench at the crossings of the corners (results in `doc/notes/crossings.md`), `make layout-plot` for the picture of the drawn front end, `make datasheet` for the tables of the datasheet (after `signoff run` of both configurations, whose runs it names by the checked-out commit unless `RUN` and `FRONT_RUN` are given), `make zt-plot`, `make noise-plot`, `make transfer-plot`, `make eye-plot-worst` and `make overload-plot` for its curves, `make tables` for the gm/ID tables, `make patterns` for the PRBS sources, `make eyes-model` and `make sensitivity` for the behavioural model's PRBS15 eyes and sensitivity estimates (results in `doc/notes/model_records.md`), and `make acquisition` for the loop's acquisition records on the model (`doc/notes/acquisition.md`).

Four targets take minutes and stay outside `make test`:

| Target | Wall time | Run |
|---|---|---|
| `make eyes-model` | 139 s | commit 67a53ab |
| `make sensitivity` | 394 s | commit fffaaf8 |
| `make crossings` | about 70 min on two cores | commit 49ae70a, before the offset row took 100 samples and before `supply`, `limamp` and `psrr` joined its block benches; the whole target has not been run since |
| `make acquisition` | 41 min with two ngspice processes, beside a CI run | commit 3f06f00, before gain control; the model of the present circuits has not run it |

## Contents

| Folder | Contents |
|---|---|
| `ip/` | the circuits, one subcircuit a file |
| `benches/` | ngspice testbenches: `ac`, `loop`, `noise`, `eye`, `link`, `powerup`, `dcop`, the front-end bench `front`, block benches `postamp`, `limamp` and `buffer`, the supply current `supply`, the supply rejection `psrr`, the loop's benches `dcoc_loop`, `dcoc_ac`, `dcoc_start`, `dcoc_null` (net injected current against `vint` and at the reset level) and `dcoc_caps` (capacitance of the integrator and the timer), the gain control's `transfer` (with `gain_control.inc`, the control's source in a deck) and `loop_overload` (TIA loop margins at the 2 mApp currents with the control frozen), the deck template `range` of the command benches `range`, `range_mismatch` and `overload`, and the decks `model`, `model_dcoc`, `model_control` and `model_check` of the model bench; `dcop` prints both the loop-off offset and the loop-on residual offset of each mismatch sample; `crossings.toml`, the corners of `make crossings` |
| `benches/patterns/` | PRBS photocurrent sources, generated by `clevo.prbs` (see the Makefile) |
| `clevo/` | Python: gm/ID tables and look-up, peaking and sizing, waveform reader, eye, bit decision, PRBS writer, plots, the model fit and its bench, the dynamic-range bench with the loop on, the datasheet generator |
| `clevo/tables/` | gm/ID, gm/Cgg and delay tables, generated by `clevo.gmid` |
| `layout/` | the gdstk script that draws `clevo_front`, and its plot |
| `model/` | the Verilog-A model of the channel |
| `signoff/` | the sign-off configurations of the channel (`clevo.toml`) and of the drawn front end (`clevo_front.toml`), the copies of the locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table and the design notes |

The references are "Design and Fabrication of 0.25 um CMOS TIA Using Active Inductor Shunt Peaking" (Cho and Lim) and "Design of Optical Receiver Using Independent-Gate-Mode Double-Gate MOSFETs" (Kim, Jeong, Park and Shin), both in Korean.
