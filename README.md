# Clevo

Clevo is the photodetector front end of a fibre-to-the-office receiver on SKY130. It converts the current of a 600 fF photodiode, reached through a 1 nH bond wire, into a differential signal for the clock and data recovery that follows. One die runs at 622 Mb/s in the high range (66 dBOhm, 500 MHz) or at 1.25 Gb/s in the low range (58 dBOhm, 1 GHz), on 1.62 V to 1.98 V and from −40 C to 85 C.

The gain stage of its shunt-feedback TIA is loaded by an active inductor, a pFET with a res_high_po resistor Rg from its drain to its gate. Its inductance is Rg·Cgs/gm, hundreds of nanohenries that no spiral could give on chip. The range pin switches the feedback resistor and Rg together through transmission gates, so each range has its own peaking factor. A replica TIA sets the slicing reference, and a two-stage post-amplifier and two source followers drive 100 fF per side. Every block is kit transistors, res_high_po resistors and MIM capacitors.

## Block diagram

```
              1 nH, Q 20
 photodiode ──────┬─ in ──[ clevo_tia signal ]── tia_out ─────────┐
 600 fF       fb ─┘        RF bank, active-inductor load          ├─[ clevo_postamp ]─[ clevo_buffer ]── outp, outn
                                                                   │    2 stages          2 followers      100 fF each
 ref_in ──┬─ 600 fF dummy ─[ clevo_tia replica ]── RC ── ref_out ──┘
 ref_fb ──┘
 range_hi ── decode ── transmission gates in both TIAs (RF bank and Rg together)
 ibias ──[ clevo_bias ]── mirror gate voltages to every block
```

| Block | File | Contents |
|---|---|---|
| `clevo_tia` | `ip/clevo_tia.spice` | nfet_01v8_lvt gain device and cascode, degenerated active inductor with switched Rg, bleed source, switched res_high_po feedback bank, overload clamp |
| `clevo_front` | `ip/clevo_front.spice` | signal and replica TIAs, 600 fF dummy on `ref_in`, replica RC filter, range decode |
| `clevo_postamp` | `ip/clevo_postamp.spice` | pfet_01v8_lvt pair with resistor and diode loads, then an nfet_01v8_lvt pair with resistor loads |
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

Every figure below is from the schematic, with estimated wire loads, in the sign-off run `signoff run signoff/clevo.toml` of commit 3178e6c. No layout has been drawn yet. The worst case is taken over the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, −40 C) and ff_cold (1.98 V, −40 C), and over 10 fixed-seed mismatch samples where a row has them.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| High range transimpedance | 66 dBOhm or more | 67.75 dBOhm | ff_cold | 67.75 to 70.41 | met |
| High range −3 dB bandwidth | 500 MHz or more | 1092 MHz | ss_hot | 1092 to 1671 | met |
| Low range transimpedance | 58 dBOhm or more | 59.16 dBOhm | ff_cold | 59.16 to 62.41 | met |
| Low range −3 dB bandwidth | 1000 MHz or more | 1548 MHz | ss_hot | 1548 to 2545 | met |
| Low range bandwidth, stretch | 1300 MHz or more | 1548 MHz | ss_hot | 1548 to 2545 | met |
| Signal loop phase margin, high range | 50 deg or more | 58.3 deg | ss_cold | 58.3 to 79.0 | met |
| Signal loop phase margin, low range | 50 deg or more | 58.6 deg | ss_cold | 58.6 to 70.9 | met |
| Replica loop phase margin, high range | 50 deg or more | 87.2 deg | ss_cold | 87.2 to 93.9 | met |
| Replica loop phase margin, low range | 50 deg or more | 81.2 deg | ss_cold | 81.2 to 88.1 | met |
| Input noise, 1 to 500 MHz, high range, 85 C | 300 nA or less | 101.6 nA | ff_cold | 92.0 to 101.6 | met |
| Eye, low range, 1.25 Gb/s PRBS7, 50 uApp, every sample | 0.7 UI or more | 0.875 UI | ss_hot | 0.875 to 0.983 | met |
| Eye, high range, 2 mApp overload, stretch | 0.5 UI or more | 0.655 UI | ss_hot | 0.655 to 0.901 | met |
| Power at tt | 26 mW or less | 10.3 mW | tt | | met |
| Settling after the supply ramp, from the ramp's start | 2 us or less | 1.006 us | ss_hot | 0.991 to 1.006 | met |
| Bit errors, PRBS7 in both ranges, tt | 0 | 0 | tt | | met |
| Bit errors, PRBS7 in both ranges | 0 | 0 | every corner | | met |
| Model against transistors, both ranges | 10% or less | | | | not built |

The smallest decision margin in the `link` bench is 98.8 mV (ff_cold). The project adds rows for the plan's budgets. Five of them are not met and are listed in `signoff/pending` with their reasons.

| Budget row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain device VDS − VDSAT | 150 mV or more at ss_cold | 158.6 mV | ss_cold | met |
| Cascode VDS − VDSAT | 150 mV or more at ss_cold | 319.0 mV | ss_cold | met |
| Post-amplifier first tail VDS − VDSAT | 150 mV or more at ss_cold | 52.7 mV | ss_cold | missed |
| Post-amplifier second tail VDS − VDSAT | 150 mV or more at ss_cold | 107.8 mV | ss_cold | missed |
| Channel offset at the TIA output, 1 sigma | 3.5 mV or less | 3.82 mV | ss_hot | missed |
| Post-amplifier gain | 20 dB or more | 15.4 dB | ss_hot | missed |
| Post-amplifier bandwidth | 2000 MHz or more | 1909 MHz | ss_cold | missed |
| Buffer bandwidth into 100 fF | 4000 MHz or more | 4910 MHz | ss_hot | met |

![Transimpedance at tt](doc/zt_tt.png)

The transimpedance above is written by `make zt-plot` (schematic, tt, commit 3178e6c). The high range dips by about 1.4 dB near 500 MHz before the active inductor's peaking lifts it back near 1 GHz.

![Low-range eye at tt](doc/eye_low_tt.png)

The eye above is written by `make eye-plot` (schematic, tt, no mismatch, commit 3178e6c, 0.984 UI).

## Set-up and use

The project needs ngspice 45, Python 3.11 and `signoff`, the project's sign-off command, which judges every configuration in `signoff/`. Only a run that ends in SIGNOFF PASS is signed off. Until the model and the layout exist, `signoff run` ends in SIGNOFF OPEN, with every open item listed in `signoff/pending`. The PDK is taken from `$PDK_ROOT` (sky130A). On a fresh machine of this kind, the first command runs the channel at typical and writes its eye plot, and the second installs what the tests use and passes them:

```
python3 -m pip install -r requirements.txt && make eye-plot
bash .ci/run
```

`.ci/run` installs `make` and `patch` from Debian and the Python packages of `requirements.txt`, then runs `make test`, which is `python3 -m pytest -q tests` followed by `signoff run` on every configuration in `signoff/`. Other targets are `make sim BENCH=ac CORNER=ss_cold` for one bench at one corner, `make crossings` for every bench at the crossings of the corners (results in `doc/notes/crossings.md`), `make tables` for the gm/ID tables and `make patterns` for the PRBS sources.

## Contents

| Folder | Contents |
|---|---|
| `ip/` | the circuits, one subcircuit a file |
| `benches/` | ngspice testbenches: `ac`, `loop`, `noise`, `eye`, `overload`, `link`, `powerup`, `dcop`, and block benches `postamp` and `buffer` |
| `benches/patterns/` | PRBS photocurrent sources, generated by `clevo.prbs` (see the Makefile) |
| `clevo/` | Python: gm/ID tables and look-up, peaking and sizing, waveform reader, eye, bit decision, PRBS writer, eye plot |
| `clevo/tables/` | gm/ID, gm/Cgg and delay tables, generated by `clevo.gmid` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, the planted fault in `tests/faults/` |
| `doc/` | the design review table and the design notes |

The references are "Design and Fabrication of 0.25 um CMOS TIA Using Active Inductor Shunt Peaking" (Cho and Lim) and "Design of Optical Receiver Using Independent-Gate-Mode Double-Gate MOSFETs" (Kim, Jeong, Park and Shin), both in Korean.
