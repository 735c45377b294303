# Clevo receiver front end

Clevo is the photodetector front end of a fibre-to-the-office receiver on SKY130 (sky130A). It turns the current of a 600 fF photodiode, reached through a 1 nH bond wire, into a differential voltage for the clock and data recovery that follows. One die serves two line rates, 622 Mb/s in the high range and 1.25 Gb/s in the low range, selected by the `range_hi` pin.

The signal path is a shunt-feedback TIA whose gain stage is loaded by an active inductor, a pFET with a res_high_po resistor Rg from its drain to its gate. The load behaves as an inductance of about Rg·Cgs/gm, far larger than a spiral could give on chip, and peaks the response of the feedback loop. `range_hi` switches the feedback resistor RF and Rg together through transmission gates, so each range has its own transimpedance and peaking. A replica TIA with a 600 fF dummy on its input sets the slicing reference. A two-stage post-amplifier, whose inputs are lifted by pFET source followers, feeds a four-stage limiting amplifier, and two source followers drive 100 fF per output with a limited swing. An offset-cancellation loop integrates `outp − outn` and drives a current into the replica input until the output's mean is zero, so the slicing level follows the mean photocurrent with nothing connected to `ref_in`. Every device is a kit transistor, a res_high_po resistor or a MIM capacitor.

## Features

- Two ranges on one die, a high-transimpedance range for 622 Mb/s and a wide-bandwidth range for 1.25 Gb/s.
- Range selected by one static pin, with RF and the active-inductor resistor switched together.
- Pseudo-differential path with a matched replica TIA, so the output is differential from a single-ended photodiode.
- Diode-connected clamp across each RF, which carries the current of a 2 mApp overload.
- One 50 uA reference current sets every bias.
- Limiting amplifier after the post-amplifier, so the output swing is set by the last stage rather than by the input (about 440 to 660 mVpp differential over the corners).
- Differential output into 100 fF per side.
- Offset-cancellation loop from the outputs to the replica input, enabled by `dcoc_en`, which sets the slicing level from 10 uApp to 2 mApp with `ref_in` open.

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

| Block | Netlist | Contents |
|---|---|---|
| `clevo_front` | `ip/clevo_front.spice`, drawn by `layout/clevo_front.py` | signal and replica `clevo_tia`, 600 fF MIM dummy on `ref_in`, replica RC filter (about 5 kOhm and 580 fF), range decode |
| `clevo_tia` | `ip/clevo_tia.spice` | nfet_01v8_lvt gain device and cascode, degenerated active-inductor load with switched Rg, bleed source, switched res_high_po feedback bank, overload clamp |
| `clevo_postamp` | `ip/clevo_postamp.spice` | pfet_01v8_lvt source followers with 4 pF bypass capacitors, then two nfet_01v8_lvt pairs with tails and res_high_po loads to vdd |
| `clevo_limamp` | `ip/clevo_limamp.spice` | four nfet_01v8_lvt pairs with tails and res_high_po loads to vdd, cross-coupled MIM capacitors against the Miller load, the last stage setting the limited swing |
| `clevo_buffer` | `ip/clevo_buffer.spice` | two nfet_01v8_lvt source followers with 0.6 mA sinks |
| `clevo_bias` | `ip/clevo_bias.spice` | diode on `ibias`, NMOS and PMOS references, cascode bias, MIM bypass on every bias net |
| `clevo_dcoc` | `ip/clevo_dcoc.spice` | offset-cancellation loop: res_high_po sense resistors on `outp` and `outn`, a weak-inversion transconductor into a gate-oxide integrating capacitor, a degenerated pFET injection into `ref_in` with an offset sink, reset while disabled or unbiased, range settings and a fast acquisition mode |
| `clevo` | `ip/clevo.spice` | top level, joins `fb` to `in` and `ref_fb` to `ref_in`, closes the offset-cancellation loop from the outputs to `ref_in` |

The loops of both TIAs are closed inside `clevo`, so `fb` and `ref_fb` are not pins of the top level.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `in` | analog input | photodiode anode side, photocurrent into the pin |
| `ref_in` | analog input | replica input; open with the loop on, the average photocurrent with the loop off |
| `outp`, `outn` | analog output | differential output, `outp` above `outn` while the photocurrent exceeds the current in `ref_in` |
| `range_hi` | static input | `vdd` selects the high range, `vss` the low range |
| `dcoc_en` | static input | `vdd` closes the offset-cancellation loop, `vss` holds it in reset with no current into `ref_in` |
| `ibias` | analog input | 50 uA reference current into the bias diode |
| `vdd`, `vss` | supply | supply and ground |

A photocurrent flows in one direction only, so the signal TIA output sits below the replica output by RF times the average photocurrent. The slicing threshold is centred when the replica input carries that average.

## Modes

| `dcoc_en` | `ref_in` | Slicing level | Used for |
|---|---|---|---|
| `vdd` | open | the loop integrates `outp − outn` and injects the replica current that nulls its mean, which also cancels the offsets of both TIAs, the post-amplifier and the limiting amplifier | normal operation |
| `vss` | the average photocurrent from outside | set by `ref_in`; the integrator is held in reset and injects nothing, so the offsets are not cancelled | the specification's low-range eye row (no offset cancellation) and the start-up and power rows |

The loop's integrator is also held in reset until the bias tree is up, so a power-up with `dcoc_en` high starts from the same state as an enable. The closed loop is a high-pass from the photocurrent to the output, with its corner at 100 kHz or less, so a run of 15 identical bits at 622 Mb/s droops by 1.5% or less. Acquisition after power-up, an enable, a range change or a step of the mean is slower than a transistor transient and is recorded on the behavioural model (see Offset cancellation below).

## Operating conditions

| Condition | Value |
|---|---|
| Supply `vdd` | 1.62 V to 1.98 V, 1.8 V typical |
| Ambient temperature | −40 C to 85 C |
| Photodiode | 600 fF to ground, reached through a 1 nH bond wire with 0.314 Ohm in series (Q of 20 at 1 GHz), as in `benches/photodiode.inc` |
| Reference current `ibias` | 50 uA from `vdd` into the pin |
| Load on `outp` and `outn` | 100 fF each to ground |
| `range_hi` | driven from `vdd` or `vss` through 10 kOhm in the testbenches |
| Test patterns | PRBS7, 50 uApp (0 to 50 uA) in normal operation, 2 mApp for overload |

The rows below are judged at four corners of process, supply, temperature and passives. Rows with mismatch are run over 10 fixed-seed samples at each corner.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_cold | ss | 1.62 V | −40 C | high |
| ff_cold | ff | 1.98 V | −40 C | low |

## Ranges

| `range_hi` | Range | Line rate | RF | Rg | Testbench patterns |
|---|---|---|---|---|---|
| `vdd` | high | 622 Mb/s | about 3.17 kOhm | about 7.6 kOhm | PRBS7 at 50 uApp (`link`) and 2 mApp (`overload`) |
| `vss` | low | 1.25 Gb/s | about 1.16 kOhm | about 2.3 kOhm | PRBS7 at 50 uApp (`eye`, `link`) |

RF and Rg are nominal res_high_po values, which move by a factor of 0.83 to 1.17 over the resistor corners. Part of Rg is shorted in the low range to lower its peaking factor, which keeps the phase margin of the faster loop. The transimpedance is taken at the TIA output against the replica output, and the eyes differentially at `outp` and `outn`.

## Power

The supply power is taken by the `powerup` testbench, which ramps `vdd`, `ibias` and the photocurrents in 1 us and averages the supply current from 4.5 us to 5 us. It includes the 50 uA of `ibias`, which the testbench draws from `vdd`. The row is held at tt only, where the run below draws 6.55 mA from 1.8 V with both inputs at 25 uA. The `supply` testbench takes the current with no light on either input in both ranges from a 200 ns transient, 6.38 mA at tt against the 7.2 mA budget. At the 1.98 V of ff_cold the channel draws 7.36 mA with no light.

## Electrical characteristics

Every figure in this section comes from one sign-off run of the whole channel. The corner of the worst figure is given, with the mismatch sample where the row has samples, and the typical column gives the tt figure or the spread of the tt samples. The Netlist column names what the figure is simulated on. Rows of the testbenches `ac`, `loop`, `noise`, `eye`, `overload`, `link`, `powerup` and `dcop` simulate the capacitance-only extraction of the drawn `clevo_front` with the schematic post-amplifier, limiting amplifier, buffer and bias, and so do `supply` and `psrr`. signoff marks every row of the run "met on the schematic" or "missed on the schematic", because four of the five blocks are not drawn yet, and the tables give the status without that suffix. A stretch row is printed and judged but gates no release. Rows that the run did not measure are printed as not measured.

The rows of the specification:

<!-- generated by python3 -m clevo.datasheet: rows -->
Generated by `python3 -m clevo.datasheet` (`make datasheet`) from spec/table.md and spec/values.csv of signoff run signoff/clevo.toml in the CI run of commit 0c00eff.

| Row | Limit | Unit | Typical (tt) | Worst | Worst at | Status | Netlist |
|---|---|---|---|---|---|---|---|
| High range transimpedance | at least 66 | dBohm | 69.194 | 67.753 | ff_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| High range -3 dB bandwidth | at least 500 | MHz | 1077.7 | 875.1 | ss_hot | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Low range -3 dB bandwidth | at least 1000 | MHz | 1711.4 | 1332.7 | ss_hot | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Low range transimpedance | at least 58 | dBohm | 60.724 | 59.161 | ff_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Low range -3 dB bandwidth, stretch | at least 1300 | MHz | 1711.4 | 1332.7 | ss_hot | met (stretch) | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Signal TIA loop phase margin, high range | at least 50 | deg | 65.927 | 57.527 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Signal TIA loop phase margin, low range | at least 50 | deg | 61.695 | 54.599 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Replica TIA loop phase margin, high range | at least 50 | deg | 94.459 | 89.962 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Replica TIA loop phase margin, low range | at least 50 | deg | 86.891 | 82.876 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Input-referred noise, 1 MHz to 500 MHz, high range, 85 C | at most 300 | nA | 110.85 (temp=85) | 120.77 | ff_cold temp=85 | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Horizontal eye, low range, 1.25 Gb/s PRBS7, 50 uApp, every mismatch sample | at least 0.7 | UI | 0.9422 to 0.9765 (10 samples) | 0.9339 | ss_hot sample 4 | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Horizontal eye, high range, 622 Mb/s PRBS7, 2 mApp overload, stretch | at least 0.5 | UI | not measured | not measured |  | not measured (stretch) | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Supply power | at most 26 | mW | 11.793 | 11.793 | tt | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Settling after the supply ramp | at most 2 | us | 1.0935 | 1.226 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Channel decides PRBS7 in both ranges, typical corner | at most 0 | bits | 0 | 0 | tt | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Channel decides PRBS7 in both ranges | at most 0 | bits | 0 | 0 | tt | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Model against transistors, high range bandwidth | at most 10 | % | 0.10248 | 1.2185 | ss_cold | met | Verilog-A model against the transistors |
| Model against transistors, low range bandwidth | at most 10 | % | 0.54584 | 2.6892 | ss_cold | met | Verilog-A model against the transistors |
<!-- end generated -->

The overload row is not measured. A decision at zero on the waveform behind it reads every one as a zero (see the overload eye under Curves), and the eye script, which checks its zero crossings against the pattern's transitions, rejects the waveform and gives no figure.

The project adds budget rows for headroom at ss_cold and at the crossing of ff, 85 C and 1.62 V, for offset, for the post-amplifier, limiting amplifier and buffer, for the channel's supply current and for supply rejection. The post-amplifier, limiting amplifier and buffer rows come from block testbenches that hold no front end. Each missed row is listed in `signoff/pending` with its reason. The supply rejection rows take the ripple at `outp − outn`, behind 50 dB to 65 dB of gain after the TIA, and miss at every corner (see `doc/notes/psrr.md`).

<!-- generated by python3 -m clevo.datasheet: budgets -->
Generated by `python3 -m clevo.datasheet` (`make datasheet`) from spec/table.md and spec/values.csv of signoff run signoff/clevo.toml in the CI run of commit 0c00eff.

| Row | Limit | Unit | Typical (tt) | Worst | Worst at | Status | Netlist |
|---|---|---|---|---|---|---|---|
| VDS - VDSAT of the TIA gain device | at least 150 | mV | not at tt | 156.73 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VDS - VDSAT of the TIA cascode | at least 150 | mV | not at tt | 320.63 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VDS - VDSAT of the post-amplifier's first tail | at least 150 | mV | not at tt | 497.71 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VDS - VDSAT of the post-amplifier's second tail | at least 150 | mV | not at tt | 519.55 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VSD - VDSAT of the post-amplifier's follower current sources, the worse of the two | at least 150 | mV | not at tt | 177.17 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VSD - VDSAT of the post-amplifier's input followers, the worse of the two | at least 150 | mV | not at tt | 1237.1 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VDS - VDSAT of the post-amplifier's first pair, the worse side | at least 150 | mV | not at tt | 699.85 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VDS - VDSAT of the post-amplifier's second pair, the worse side | at least 150 | mV | not at tt | 664.54 | ss_cold | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Channel offset referred to the TIA output, 1 sigma | at most 3.5 | mV | 4.1591 (sigma of 100 samples) | 4.2714 | ss_hot, sigma of 100 samples | missed | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VDS - VDSAT of the post-amplifier's first pair, ff at 85 C and 1.62 V | at least 0 | mV | not at tt | 1044.7 | ff_cold temp=85 vdd=1.62 | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VDS - VDSAT of the post-amplifier's first tail, ff at 85 C and 1.62 V | at least 0 | mV | not at tt | 103.84 | ff_cold temp=85 vdd=1.62 | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VDS - VDSAT of the post-amplifier's second tail, ff at 85 C and 1.62 V | at least 0 | mV | not at tt | 626.49 | ff_cold temp=85 vdd=1.62 | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VDS - VDSAT of the post-amplifier's second pair, ff at 85 C and 1.62 V | at least 0 | mV | not at tt | 474.63 | ff_cold temp=85 vdd=1.62 | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VSD - VDSAT of the post-amplifier's follower current sources, ff at 85 C and 1.62 V | at least 0 | mV | not at tt | 586.76 | ff_cold temp=85 vdd=1.62 | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| VSD - VDSAT of the post-amplifier's input followers, ff at 85 C and 1.62 V | at least 0 | mV | not at tt | 682.79 | ff_cold temp=85 vdd=1.62 | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Channel decides PRBS7 at 2 mApp overload, high range, ref_in at the pattern mean, stretch | at most 0 | bits | not measured | not measured |  | not measured (stretch) | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Post-amplifier gain with the limiting amplifier as its load | at least 20 | dB | 21.466 | 21.116 | ff_cold | met | schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Post-amplifier DC gain at zero light against a 25 uA mean on both inputs, high range, magnitude of the difference | at most 1 | dB | 0.054124 | 0.054124 | tt | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Post-amplifier -3 dB bandwidth with the limiting amplifier as its load | at least 2000 | MHz | 2914 | 2559.6 | ss_hot | met | schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Channel supply current with no light, larger of the two ranges | at most 7.2 | mA | 6.3752 | 6.3752 | tt | met | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Buffer -3 dB bandwidth into 100 fF | at least 4000 | MHz | 5514.1 | 4909.6 | ss_hot | met | schematic clevo_buffer and clevo_bias |
| Limiting amplifier gain with the buffer as its load | at least 20 | dB | 33.756 | 31.993 | ff_cold | met | schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Limiting amplifier -3 dB bandwidth with the buffer as its load | at least 2000 | MHz | 2683.4 | 2431.9 | ss_hot | met | schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Differential swing at the buffer outputs, 1010 at 1.25 Gb/s, +-1 mV peak differential at the post-amplifier input | at least 400, at most 800 | mVpp | 535.21 | 442.79 | ff_cold | met | schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Differential swing at the buffer outputs, 1010 at 1.25 Gb/s, +-300 mV peak differential at the post-amplifier input | at least 400, at most 800 | mVpp | 583.91 | 496 | ff_cold | met | schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Limiting amplifier supply current | at most 1.3 | mA | 1.0465 | 1.0465 | tt | met | schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Supply ripple over outp - outn, high range, 10 MHz | at least 20 | dB | -22.286 | -35.783 | ss_cold | missed | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Supply ripple over outp - outn, high range, 300 MHz | at least 20 | dB | -38.99 | -49.211 | ss_cold | missed | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Supply ripple over outp - outn, high range, worst from 1 MHz to 1 GHz | at least 20 | dB | -43.755 | -55.611 | ss_cold | missed | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Supply ripple over outp - outn, low range, 10 MHz | at least 20 | dB | -22.009 | -33.965 | ss_cold | missed | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Supply ripple over outp - outn, low range, 300 MHz | at least 20 | dB | -23.746 | -35.448 | ss_cold | missed | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
| Supply ripple over outp - outn, low range, worst from 1 MHz to 1 GHz | at least 20 | dB | -39.511 | -54.157 | ss_cold | missed | extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias |
<!-- end generated -->

## Offset cancellation

`clevo_dcoc` senses `outp` and `outn` through 25 kOhm res_high_po resistors into a weak-inversion pfet_01v8_lvt pair with a cascoded load, whose sub-nanoampere tail charges about 102 pF of gate oxide on the integrator node. A gate driver spreads the integrator's range over the gate of the injection, a pfet_01v8_lvt with 1.7 kOhm of degeneration into `ref_in`, with a second unit switched in by the low range. A one-eighth copy of one unit clamps the current at about 0.33 mA per unit (0.33 mA high, 0.66 mA low), between the 2 mApp duty null and the replica's fold at every corner, and a 34.5 uA sink gives the loop room to cancel an offset of either sign at no light. A fast mode switches a second pair with 49 times the tracking tail onto the integrator while a window on the sensed difference finds no transitions and for about 0.19 ms after an enable, after the bias tree comes up and after each range edge. The design, its figures and its failed attempts are in `doc/notes/dcoc.md`.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Loop-gain phase margin, worse range (deg) | 70.7 | 73.6 | 86.6 | 67.7 | 60 or more |
| High-pass corner, larger of no light and a 25 uA mean, worse range (kHz) | 10.1 | 7.9 | 36.6 | 11.8 | 100 or less |
| Smallest corner (kHz) | 4.4 | 3.3 | 13.5 | 5.6 | printed |
| Movement toward balance 1 us after an off-balance start (uA) | 0.48 | 0.29 | 0.31 | 0.80 | 0.2 or more |
| Residual offset at `outp − outn`, worst of 100 samples (mV) | 3.34 | 3.78 | 3.75 | 4.11 | 4.6 or less |
| Duty-cycle shift at that sample (UI) | 0.033 | 0.038 | 0.037 | 0.041 | printed |
| Input noise, loop on over loop off, high range, 85 C (%) | 4.9 | 4.0 | 4.0 | 5.6 | 10 or less |

These figures are from the block's testbenches (`dcoc_loop`, `dcoc_ac`, `dcoc_start`, `dcoc_offset`) and `noise`, run one corner at a time on the circuits of commit 5841e3b with the extracted front end; the sign-off run's own figures for the same rows are in the budget table above. At the crossing of ff, 85 C and 1.62 V the loop keeps 66.9 deg and its smallest corner is 1.4 kHz, so the corner spreads about 26:1 over the corners and ranges. With the fast pair forced on in a copy of the block, the fast loop keeps 49.4 deg at ss_cold and 57.1 deg at tt. Its slew is 50 times the tracking slew, but near balance its rate is only about 19.5 times the tracking rate, which is listed in `signoff/pending`.

## Dynamic range

The `range` testbench decides PRBS7 with `dcoc_en` high and `ref_in` open, at 622.08 Mb/s in the high range and 1.25 Gb/s in the low range, from the loop's settled state (`doc/notes/range.md`). Bit errors in one period of 127 bits:

| Case | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| High range, 10 uApp | 0 | 0 | 0 | 0 |
| High range, 50 uApp | 0 | 0 | 0 | 0 |
| High range, 2 mApp | 11 | 37 | 16 | 16 |
| Low range, 10 uApp | 0 | 0 | 0 | 0 |
| Low range, 50 uApp | 0 | 0 | 0 | 0 |
| Low range, 2 mApp | 10 | 51 | 13 | 8 |

The low-range 10 uApp case also decides every one of 10 fixed-seed mismatch samples at ff_cold with no error. At 2 mApp the signal TIA folds back above about 0.5 mA, so a long run of ones dips in its middle, and at the duty null where the loop settles the threshold lies near the ones' level and cuts those dips. The channel therefore decides 10 uApp to 50 uApp with the loop alone, and 2 mApp waits for gain control in the TIAs. A range change with the loop on is re-acquired by the loop over tens of microseconds or more, which only the behavioural model's acquisition records show.

## Layout of the front end

`clevo_front` is drawn by the gdstk script `layout/clevo_front.py` (`make gds`). The signal and replica TIAs are one cell placed twice side by side, with dummy fingers and dummy resistor strips at the ends of every row. The two MIM capacitors sit beside the replica and the range decode at the far right. The other blocks are not drawn yet.

![Layout of clevo_front](clevo_front.png)

The picture is written by `make layout-plot` from the GDS of commit 835cac7. The layout script has not changed since.

The configuration `signoff/clevo_front.toml` judges the drawn block on its own, with DRC in KLayout and Magic, LVS in netgen against `ip/clevo_front.spice`, a capacitance-only extraction and one bandwidth row on the extracted block:

<!-- generated by python3 -m clevo.datasheet: front -->
Generated by `python3 -m clevo.datasheet` (`make datasheet`) from report.json, spec/table.md and spec/values.csv of signoff run signoff/clevo_front.toml in the CI run of commit 0c00eff.

| Check | Limit | Unit | Typical (tt) | Worst | Worst at | Status | Netlist |
|---|---|---|---|---|---|---|---|
| DRC | no violation | | | no violation | | met | drawn clevo_front |
| LVS | match | | | 35 devices and 11 ports match | | met | drawn clevo_front |
| Area | | um² | | 7346.7 | | measured | drawn clevo_front |
| Wiring capacitance | | fF | | 654.06 | | measured | drawn clevo_front |
| High range -3 dB bandwidth of the extracted front end alone, TIA output against the replica, with the photodiode and bond wire at its input | at least 500 | MHz | 1077.7 | 875.1 | ss_hot | met | extracted clevo_front (C only) with schematic clevo_bias, clevo_postamp, clevo_limamp and clevo_buffer |
<!-- end generated -->

The DRC, LVS, area and wiring lines are read from the run's `report.json`, and the bandwidth row from its table of values.

## Curves

Each curve is written by a make target that runs `signoff sim` on one testbench at the corners named, on the capacitance-only extraction of `clevo_front` with the schematic post-amplifier, limiting amplifier, buffer and bias. Every curve was run on the circuits of commit 0c00eff, the circuits of the CI run above, and its figures equal those of that run.

### Transimpedance

![Transimpedance at tt](zt_tt.png)

Transimpedance of both ranges at tt, written by `make zt-plot`. The high range holds 69.2 dBOhm and falls 3 dB at 1078 MHz, the low range 60.7 dBOhm and 1711 MHz, with 0.04 dB and 0.28 dB of peaking.

![Transimpedance at ss_hot](zt_ss_hot.png)

Transimpedance of both ranges at ss_hot, the corner with the least bandwidth in both ranges, written by `make zt-plot CORNER=ss_hot`: 70.4 dBOhm and 875 MHz in the high range, 62.4 dBOhm and 1333 MHz in the low range, with 0.16 dB and 0.69 dB of peaking.

### Input noise

![Input-referred noise density](noise_in.png)

Input-referred noise density of the high range at 85 C, written by `make noise-plot` from the `noise` testbench at tt and at ff_cold, the corner with the most noise, both run at 85 C (110.9 nA and 120.8 nA from 1 MHz to 500 MHz). The noise is taken at the TIA output against the replica output and referred to the photodiode current. The sweep has 40 points a decade, so its last point below 500 MHz is at 473 MHz.

### Eyes

![Low-range eye at tt](eye_low_tt.png)

Low-range eye at tt with no mismatch, written by `make eye-plot` in the CI run of commit 0c00eff (0.985 UI, 516 mV of inner height at the best phase).

![Low-range eye at ss_hot, worst mismatch sample](eye_low_ss_hot_worst.png)

Low-range eye at ss_hot for mismatch sample 4, written by `make eye-plot-worst` on the circuits of commit 0c00eff. The target runs the `eye` testbench at ss_hot over the 10 fixed-seed samples of the `eye_low` row and draws the sample with the least eye. The testbench printed 0.9339 UI for sample 4, the least of the 10 samples (0.9339 UI to 0.9758 UI) and the worst figure of the CI run. The limiting amplifier holds the output near ±290 mV, and the uncancelled offset of this sample moves the traces' crossing about 100 mV below the zero threshold at which the eye is measured, which narrows the horizontal opening.

![Overload eye at ss_hot](eye_overload_ss_hot.png)

High-range waveform at 2 mApp overload at ss_hot with the loop on and `ref_in` open, written by `make overload-plot` from the `overload` testbench's decided period (1607.51 ps UI, 127 UIs from 41.580 ns) on the circuits of commit 5841e3b. The testbench starts the loop at the duty null that its search finds (a held photocurrent of 150 uA). The fold-back of the TIA output above about 0.5 mA makes each long run of ones dip in its middle, and with the threshold near the ones' level those dips cross zero, so the waveform has 96 crossings in 127 UI against the pattern's 64 transitions and decides 37 bits wrong. The eye script rejects it, so the overload rows read as not measured.

## Behavioural model

`model/clevo.va` is a Verilog-A model of the channel for system simulation, module `clevo_model`, compiled by `make model` with OpenVAF into `build/model/clevo.osdi`. Its pins are `in`, `ref_in`, `outp`, `outn`, `range_hi`, `vdd` and `vss`. The 600 fF photodiode and the 1 nH bond wire are inside it, so a photocurrent source drives `in` directly. It carries the input pole of the photodiode and bond wire, the shunt-peaked transfer of each range (transimpedance zt, peaking factor m = L/(R²C) and time constant tau), the replica and its filter, the poles of the post-amplifier, limiting amplifier and buffer (three fitted poles stand for them), limiting at the transistors' swings, and white, flicker and capacitive input noise for `.noise`. It makes no noise in a transient. Equations and limits are in `doc/notes/model.md`.

```
.model clevo_fit clevo_model zt_hi=2881.9 m_hi=1.380 tau_hi=117.9p ...
nrx in ref_in outp outn range_hi vdd 0 clevo_fit
```

The parameters are not fixed values. At every corner of the sign-off run, the `model` testbench simulates the transistors (extracted `clevo_front`, schematic post-amplifier, limiting amplifier, buffer and bias), fits the model to them with `clevo/modelfit.py`, writes the card `clevo_fit.lib` into its run folder and simulates the model with it. The figure judged is the −3 dB frequency from the photocurrent to `outp − outn`, model against transistors. The sign-off run in the CI run of commit 0c00eff gave:

| Corner | High range, transistors / model | Error | Low range, transistors / model | Error | Input noise 1 to 500 MHz, high range, transistors / model | Low range |
|---|---|---|---|---|---|---|
| tt | 1023.9 / 1022.8 MHz | 0.10% | 1522.4 / 1530.7 MHz | 0.55% | 103.6 / 99.5 nA | 200.4 / 168.3 nA |
| ss_hot | 858.0 / 862.2 MHz | 0.49% | 1263.0 / 1284.3 MHz | 1.69% | 110.7 / 105.9 nA | 194.3 / 167.9 nA |
| ss_cold | 1011.4 / 1023.7 MHz | 1.22% | 1506.4 / 1546.9 MHz | 2.69% | 87.7 / 83.4 nA | 152.3 / 128.3 nA |
| ff_cold | 1151.6 / 1142.4 MHz | 0.80% | 1801.7 / 1790.9 MHz | 0.60% | 98.5 / 94.7 nA | 202.2 / 164.6 nA |

The noise figures are at each corner's own temperature, so they differ from the 85 C noise row. The channel bandwidths are lower than those of the `ac` rows, which are taken at the TIA outputs, because the post-amplifier and limiting amplifier add their poles. The model's high-range noise is within 5% of the transistors', but its low-range noise reads 12% to 19% low. Against the run of commit 51c8fb0, before the post-amplifier was restructured, it was within 5%. The cause has not been traced, and the fit's white, flicker, capacitive and replica terms are unchanged. The model does not carry the fold-back of the TIA output above 0.5 mA that fails the overload decisions, offset or mismatch.

## Sensitivity (estimate)

The sensitivity is an estimate, because ngspice's devices make no noise in a transient. The behavioural model, fitted at each corner, is run with one period of PRBS15 at 5 uApp. Its inner eye height at the best sampling phase is set against the rms noise of the transistors at `outp − outn` from `.noise` (100 kHz to 20 GHz, front end, post-amplifier and buffer), and the estimate is the peak-to-peak photocurrent at which the eye height over twice the rms reaches Q = 7.03, a bit-error ratio of 1e-12. `make sensitivity` at commit fffaaf8 gave:

| Range | Rate | tt | ss_hot | ss_cold | ff_cold | Worst |
|---|---|---|---|---|---|---|
| high | 622.08 Mb/s | 3.84 uApp | 3.51 uApp | 2.86 uApp | 3.76 uApp | 3.84 uApp at tt |
| low | 1.25 Gb/s | 7.69 uApp | 6.95 uApp | 5.17 uApp | 8.12 uApp | 8.12 uApp at ff_cold |

These estimates were made with the first-phase forward path (post-amplifier of two stages, no limiting amplifier) and have not been rerun with the limiting amplifier. They hold for nominal devices with `ref_in` at the pattern mean. A mismatch sample's offset, which the channel does not cancel, and the noise of the decision circuit that follows are not in them. `doc/notes/model_records.md` gives the rms, eye heights and checks.

![Model eye, low range, 1.25 Gb/s PRBS15, 50 uApp, tt fit](eye_model_low_1g25_50u_tt.png)

The model's low-range PRBS15 eye at 50 uApp opens 0.976 UI and 271 mV at the best phase (`make eyes-model`, commit 67a53ab, fitted to the first-phase forward path and not rerun since). Its high-range eyes at 50 uApp and 2 mApp are in `doc/eye_model_high_622m_50u_tt.png` and `doc/eye_model_high_622m_2m_tt.png`. The model does not carry the transistors' fold-back at overload, so its open 2 mApp eye does not describe the channel there.

## Regenerating this datasheet

The tables of this datasheet are rewritten from the output folders of a sign-off run by

```
make datasheet CHANNEL_DIR=build/signoff/clevo FRONT_DIR=build/signoff/clevo_front
```

which runs `python3 -m clevo.datasheet` and leaves the text around the marked tables as it is. `RUN` and `FRONT_RUN` name the runs in the tables. They default to the sign-off runs of the checked-out commit, and the tables above were written with both set to the CI run of commit 0c00eff. The curves are rewritten by `make zt-plot`, `make zt-plot CORNER=ss_hot`, `make noise-plot`, `make eye-plot`, `make eye-plot-worst`, `make overload-plot` and `make layout-plot`.
