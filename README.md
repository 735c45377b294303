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

The datasheet for users of the IP is `doc/datasheet.md`. Its tables are written by `make datasheet` from the sign-off runs of the CI run of commit 46dbd65, and its curves by the plot targets that it names.

Every figure below is from `signoff run signoff/clevo.toml` in the CI run of commit 46dbd65 (a clean clone beside `../shared` with an empty HOME: exit 0, 247 tests passed, lock PASS, `clevo` SIGNOFF OPEN with 100 of 104 spec items passed and the four failing ones in `signoff/pending`, faults 5 of 5 caught, `clevo_front` SIGNOFF PASS). In that run `clevo_front` is the capacitance-only extraction of its drawn, interleaved layout with the gain-control shunts, and the post-amplifier, limiting amplifier, buffer, bias and offset-cancellation loop are schematic, so signoff's table marks every row "on the schematic". The worst case is taken over the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, −40 C) and ff_cold (1.98 V, −40 C), over the fixed-seed mismatch samples where a row has them, and at ff, 85 C, 1.62 V where a row names that crossing. The rows of the specification run in the mode that it names: the low-range eye with the loop off and `ref_in` at the pattern mean, power and start-up with `dcoc_en` low, the overload eye with the loop on and `ref_in` open. The table is signoff's own `spec/table.md` of that run, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High range transimpedance | at least 66 | 67.864 | dBohm | ff_cold | 67.864 | 70.338 | met on the schematic |
| High range -3 dB bandwidth | at least 500 | 701.76 | MHz | ss_hot | 701.76 | 997.74 | met on the schematic |
| Low range -3 dB bandwidth | at least 1000 | 1108 | MHz | ss_hot | 1108 | 1784.6 | met on the schematic |
| Low range transimpedance | at least 58 | 59.189 | dBohm | ff_cold | 59.189 | 62.293 | met on the schematic |
| Low range -3 dB bandwidth, stretch | at least 1300 | 1108 | MHz | ss_hot | 1108 | 1784.6 | missed on the schematic (stretch) |
| Signal TIA loop phase margin, high range | at least 50 | 59.454 | deg | ss_cold | 59.454 | 73.592 | met on the schematic |
| Signal TIA loop phase margin, low range | at least 50 | 55.239 | deg | ss_cold | 55.239 | 66.274 | met on the schematic |
| Replica TIA loop phase margin, high range | at least 50 | 85.339 | deg | ss_cold | 85.339 | 94.4 | met on the schematic |
| Replica TIA loop phase margin, low range | at least 50 | 78.716 | deg | ss_cold | 78.716 | 85.791 | met on the schematic |
| Input-referred noise, 1 MHz to 500 MHz, high range, 85 C | at most 300 | 121.47 | nA | ff_cold temp=85 | 109.42 | 121.47 | met on the schematic |
| Horizontal eye, low range, 1.25 Gb/s PRBS7, 50 uApp, every mismatch sample | at least 0.7 | 0.8262 | UI | ff_cold sample 9 | 0.8262 | 0.982 | met on the schematic |
| Horizontal eye, high range, 622 Mb/s PRBS7, 2 mApp overload, stretch | at least 0.5 | 0.98355 | UI | ss_hot | 0.98355 | 0.98911 | met on the schematic (stretch) |
| Supply power | at most 26 | 11.829 | mW | tt | 11.829 | 11.829 | met on the schematic |
| Settling after the supply ramp | at most 2 | 1.705 | us | ss_hot | 1.0693 | 1.705 | met on the schematic |
| Channel decides PRBS7 in both ranges, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Channel decides PRBS7 in both ranges | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Model against transistors, high range bandwidth | at most 10 | 0.49114 | % | ff_cold | 0.037589 | 0.49114 | met on the schematic |
| Model against transistors, low range bandwidth | at most 10 | 2.0165 | % | ss_cold | 0.3548 | 2.0165 | met on the schematic |
| Signal TIA loop phase margin, high range, at 0 and 2 mA with the gain control frozen at 1 mA and at 0.29 and 2.29 mA frozen at 1.29 mA, least | at least 45 | 62.138 | deg | ss_hot | 62.138 | 73.501 | met on the schematic |
| Signal TIA loop phase margin, low range, at 0 and 2 mA with the gain control frozen at 1 mA and at 0.29 and 2.29 mA frozen at 1.29 mA, least | at least 45 | 65.882 | deg | ss_hot | 65.882 | 75.16 | met on the schematic |
| Replica TIA loop phase margin, high range, at 0 and 2 mA with the gain control frozen at 1 mA and at 0.29 and 2.29 mA frozen at 1.29 mA, least | at least 45 | 70.347 | deg | ss_hot | 70.347 | 75.248 | met on the schematic |
| Replica TIA loop phase margin, low range, at 0 and 2 mA with the gain control frozen at 1 mA and at 0.29 and 2.29 mA frozen at 1.29 mA, least | at least 45 | 73.94 | deg | ss_cold | 73.94 | 77.211 | met on the schematic |
| Model against transistors, high range input noise from 1 MHz to 500 MHz | at most 10 | 4.0199 | % | ss_hot | 0.38958 | 4.0199 | met on the schematic |
| Model against transistors, low range input noise from 1 MHz to 500 MHz | at most 10 | 2.5554 | % | ff_cold | 0.93102 | 2.5554 | met on the schematic |
| Model against transistors, high range signal TIA output from zero light to 2 mA, gain control frozen at the 1 mA mean | at most 10 | 5.3668 | % | ss_hot | 2.1713 | 5.3668 | met on the schematic |
| Model against transistors, low range signal TIA output from zero light to 2 mA, gain control frozen at the 1 mA mean | at most 10 | 4.8446 | % | ff_cold | 2.989 | 4.8446 | met on the schematic |
| Model against transistors, high range closed-loop high-pass corner with the loop on | at most 10 | 10.809 | % | ss_cold | 5.2795 | 10.809 | missed on the schematic |
| Model against transistors, low range closed-loop high-pass corner with the loop on | at most 10 | 6.2037 | % | ss_cold | 2.6944 | 6.2037 | met on the schematic |
| VDS - VDSAT of the TIA gain device | at least 150 | 156.6 | mV | ss_cold | 156.6 | 156.6 | met on the schematic |
| VDS - VDSAT of the TIA cascode | at least 150 | 321.45 | mV | ss_cold | 321.45 | 321.45 | met on the schematic |
| VDS - VDSAT of the post-amplifier's first tail | at least 150 | 498.45 | mV | ss_cold | 498.45 | 498.45 | met on the schematic |
| VDS - VDSAT of the post-amplifier's second tail | at least 150 | 519.53 | mV | ss_cold | 519.53 | 519.53 | met on the schematic |
| VSD - VDSAT of the post-amplifier's follower current sources, the worse of the two | at least 150 | 176.4 | mV | ss_cold | 176.4 | 176.4 | met on the schematic |
| VSD - VDSAT of the post-amplifier's input followers, the worse of the two | at least 150 | 1237.9 | mV | ss_cold | 1237.9 | 1237.9 | met on the schematic |
| VDS - VDSAT of the post-amplifier's first pair, the worse side | at least 150 | 699.08 | mV | ss_cold | 699.08 | 699.08 | met on the schematic |
| VDS - VDSAT of the post-amplifier's second pair, the worse side | at least 150 | 664.56 | mV | ss_cold | 664.56 | 664.56 | met on the schematic |
| Channel offset referred to the TIA output, 1 sigma | at most 3.5 | 4.1666 | mV | ss_hot, sigma of 100 samples | 4.0991 | 4.1666 | missed on the schematic |
| VDS - VDSAT of the post-amplifier's first pair, ff at 85 C and 1.62 V | at least 0 | 1044.8 | mV | ff_cold temp=85 vdd=1.62 | 1044.8 | 1044.8 | met on the schematic |
| VDS - VDSAT of the post-amplifier's first tail, ff at 85 C and 1.62 V | at least 0 | 103.14 | mV | ff_cold temp=85 vdd=1.62 | 103.14 | 103.14 | met on the schematic |
| VDS - VDSAT of the post-amplifier's second tail, ff at 85 C and 1.62 V | at least 0 | 626.53 | mV | ff_cold temp=85 vdd=1.62 | 626.53 | 626.53 | met on the schematic |
| VDS - VDSAT of the post-amplifier's second pair, ff at 85 C and 1.62 V | at least 0 | 472.93 | mV | ff_cold temp=85 vdd=1.62 | 472.93 | 472.93 | met on the schematic |
| VSD - VDSAT of the post-amplifier's follower current sources, ff at 85 C and 1.62 V | at least 0 | 587.33 | mV | ff_cold temp=85 vdd=1.62 | 587.33 | 587.33 | met on the schematic |
| VSD - VDSAT of the post-amplifier's input followers, ff at 85 C and 1.62 V | at least 0 | 681.83 | mV | ff_cold temp=85 vdd=1.62 | 681.83 | 681.83 | met on the schematic |
| Channel decides PRBS7 at 2 mApp overload, high range, loop on, ref_in open, stretch | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic (stretch) |
| Bit errors at 2 mApp, ideal extinction, high range at 622 Mb/s, loop on, ref_in open | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bit errors at 2 mApp, 9 dB extinction (0.29 mA to 2.29 mA), high range at 622 Mb/s, loop on, ref_in open | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bit errors at 2 mApp, ideal extinction, low range at 1.25 Gb/s, loop on, ref_in open | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bit errors at 2 mApp, 9 dB extinction (0.29 mA to 2.29 mA), low range at 1.25 Gb/s, loop on, ref_in open | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| VDS - VDSAT of the post-amplifier's first tail, least over the decided period of every 2 mApp case | at least 0 | 245.61 | mV | ss_hot | 245.61 | 513.82 | met on the schematic |
| VDS - VDSAT of the post-amplifier's first tail, least over the decided period of every 2 mApp case, ff at 85 C and 1.62 V | at least 0 | 76.897 | mV | ff_cold temp=85 vdd=1.62 | 76.897 | 76.897 | met on the schematic |
| Horizontal eye, high range, 622 Mb/s PRBS7, 2 mApp overload, loop on, ref_in open | at least 0.5 | 0.98355 | UI | ss_hot | 0.98355 | 0.98911 | met on the schematic |
| Post-amplifier gain with the limiting amplifier as its load | at least 20 | 21.144 | dB | ff_cold | 21.144 | 24.727 | met on the schematic |
| Post-amplifier DC gain at zero light against a 25 uA mean on both inputs, high range, magnitude of the difference | at most 1 | 0.054236 | dB | tt | 0.048237 | 0.054236 | met on the schematic |
| Post-amplifier -3 dB bandwidth with the limiting amplifier as its load | at least 2000 | 2553 | MHz | ss_hot | 2553 | 3444.1 | met on the schematic |
| Channel supply current with no light, larger of the two ranges and of the loop off and on | at most 7.2 | 6.5251 | mA | tt | 6.5251 | 6.5251 | met on the schematic |
| Buffer -3 dB bandwidth into 100 fF | at least 4000 | 4997.7 | MHz | ss_hot | 4997.7 | 6264.3 | met on the schematic |
| Limiting amplifier gain with the buffer as its load | at least 20 | 31.993 | dB | ff_cold | 31.993 | 40.326 | met on the schematic |
| Limiting amplifier -3 dB bandwidth with the buffer as its load | at least 2000 | 2431.9 | MHz | ss_hot | 2431.9 | 3176.3 | met on the schematic |
| Settled differential swing at the buffer outputs, 1010 at 1.25 Gb/s, 20 uApp at the TIA input, low range | at least 400, at most 800 | 438.8 | mVpp | ff_cold | 438.8 | 581.74 | met on the schematic |
| Settled differential swing at the buffer outputs, 1010 at 1.25 Gb/s, 20 uApp at the TIA input, high range | at least 400, at most 800 | 439.48 | mVpp | ff_cold | 439.48 | 583.53 | met on the schematic |
| Settled differential swing at the buffer outputs, 1010 at 1.25 Gb/s, 2 mApp at the TIA input, high range | at least 400, at most 800 | 439.35 | mVpp | ff_cold | 439.35 | 583.65 | met on the schematic |
| Settled differential swing at the buffer outputs, 1010 at 1.25 Gb/s, 2 mApp at the TIA input, low range | at least 400, at most 800 | 439.32 | mVpp | ff_cold | 439.32 | 583.63 | met on the schematic |
| Limiting amplifier supply current | at most 1.3 | 1.0465 | mA | tt | 1.0465 | 1.0465 | met on the schematic |
| Supply ripple at outp - outn referred to the photocurrent, high range, 10 MHz | at most 100 | 41.467 | uA/V | ss_cold | 36.071 | 41.467 | met on the schematic |
| Supply ripple at outp - outn referred to the photocurrent, high range, 300 MHz | at most 100 | 68.029 | uA/V | ff_cold | 55.677 | 68.029 | met on the schematic |
| Supply ripple at outp - outn referred to the photocurrent, high range, worst from 1 MHz to 1 GHz | at most 100 | 69.384 | uA/V | ff_cold | 56.543 | 69.384 | met on the schematic |
| Supply ripple at outp - outn referred to the photocurrent, low range, 10 MHz | at most 100 | 34.942 | uA/V | ff_cold | 21.607 | 34.942 | met on the schematic |
| Supply ripple at outp - outn referred to the photocurrent, low range, 300 MHz | at most 100 | 46.208 | uA/V | ss_hot | 27.932 | 46.208 | met on the schematic |
| Supply ripple at outp - outn referred to the photocurrent, low range, worst from 1 MHz to 1 GHz | at most 100 | 245.93 | uA/V | ss_hot | 154.85 | 245.93 | missed on the schematic |
| High range transimpedance, loop on | at least 66 | 68.21 | dBohm | ff_cold | 68.21 | 71.006 | met on the schematic |
| High range -3 dB bandwidth, loop on | at least 500 | 670.58 | MHz | ss_hot | 670.58 | 954.92 | met on the schematic |
| Low range transimpedance, loop on | at least 58 | 59.373 | dBohm | ff_cold | 59.373 | 62.826 | met on the schematic |
| Low range -3 dB bandwidth, loop on | at least 1000 | 1080.4 | MHz | ss_hot | 1080.4 | 1756.3 | met on the schematic |
| Signal TIA loop phase margin, high range, loop on | at least 50 | 59.442 | deg | ss_cold | 59.442 | 73.577 | met on the schematic |
| Signal TIA loop phase margin, low range, loop on | at least 50 | 55.24 | deg | ss_cold | 55.24 | 66.27 | met on the schematic |
| Replica TIA loop phase margin, high range, loop on | at least 50 | 85.571 | deg | ss_cold | 85.571 | 94.61 | met on the schematic |
| Replica TIA loop phase margin, low range, loop on | at least 50 | 78.944 | deg | ss_cold | 78.944 | 85.972 | met on the schematic |
| Input-referred noise, 1 MHz to 500 MHz, high range, 85 C, loop on | at most 300 | 127.98 | nA | ff_cold temp=85 | 113.49 | 127.98 | met on the schematic |
| Input-referred noise with the loop on over the figure with it off, high range, 85 C | at most 10 | 5.3638 | % | ff_cold temp=85 | 3.7254 | 5.3638 | met on the schematic |
| Bit errors at 10 and 50 uApp, both ranges at their rates, loop on, ref_in open | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bit errors at 500 uApp, ideal and 9 dB extinction, both ranges at their rates, loop on, ref_in open | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bit errors at 10 uApp, low range at 1.25 Gb/s, loop on, ref_in open, every mismatch sample | at most 0 | 0 | bits | ff_cold sample 1 | 0 | 0 | met on the schematic |
| Residual offset at outp - outn, loop on, ref_in open, zero light and 25 uA mean, both ranges, magnitude, every mismatch sample | at most 4.6 | 3.8943 | mV | ss_hot sample 39 | 0.074696 | 3.8943 | met on the schematic |
| Residual offset at outp - outn, loop on, ref_in open, zero light and 25 uA mean, both ranges, magnitude, every mismatch sample, ff at 85 C and 1.62 V | at most 4.6 | 3.3428 | mV | ff_cold temp=85 vdd=1.62 sample 97 | 0.14317 | 3.3428 | met on the schematic |
| Phase margin of the offset-cancellation loop in tracking from a loop-gain probe, worst of zero light, the 25 uA mean and the largest balance current, both ranges, -180 when the loop gain's sign is positive feedback | at least 60 | 63.337 | deg | ss_hot | 63.337 | 70.271 | met on the schematic |
| Phase margin of the offset-cancellation loop with the fast tail held on by the bench, worst of zero light, the 25 uA mean and the largest balance current, both ranges, -180 when the loop gain's sign is positive feedback | at least 45 | 48.525 | deg | ss_cold | 48.525 | 62.1 | met on the schematic |
| High-pass corner from the photocurrent to outp - outn with the loop closed, larger of zero light and the 25 uA mean, worse range | at most 100 | 39.199 | kHz | ss_cold | 8.2683 | 39.199 | met on the schematic |
| Net injected current with vint at its reset level and dcoc_en high, zero light, worse range, magnitude; 1000 when the sweep finds no null | at most 1 | 0.12971 | uA | ss_cold | 0.060496 | 0.12971 | met on the schematic |
| Change of the injected current toward its null in the first 1 us after dcoc_en rises from reset, 25 uA of DC light, output limited, high range | at least 0.2 | 0.23838 | uA | ss_cold | 0.23838 | 0.28802 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 50 uA mean, gain control frozen at that mean, both ranges | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 100 uA mean, gain control frozen at that mean, both ranges | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 200 uA mean, gain control frozen at that mean, both ranges | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 500 uA mean, gain control frozen at that mean, both ranges | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 1 mA mean, gain control frozen at that mean, both ranges | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 1.29 mA mean, gain control frozen at that mean, both ranges | at most 1 | 0.40594 | mV | ff_cold | 0 | 0.40594 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 1.3 mA mean, gain control frozen at that mean, both ranges | at most 1 | 0.47341 | mV | ff_cold | 0 | 0.47341 | met on the schematic |
| VDS - VDSAT of the post-amplifier's first tail over every transfer sweep, gain control frozen at means from 25 uA to 1.3 mA, both TIAs and ranges | at least 0 | 174.81 | mV | ss_hot | 174.81 | 463.21 | met on the schematic |
| Share of the feedback current carried by the gain-control shunt, zero to 50 uA with the control frozen at the 25 uA mean, both TIAs and ranges | at most 1 | 0.00040191 | % | ff_cold | 0.00015501 | 0.00040191 | met on the schematic |
| Replica level above the signal level, the replica at each injected current below the 1.29 mA balance and the signal from above it to 2.29 mA, gain control following the injection, both ranges | at least 0 | 0.8607 | mV | ff_cold | 0.8607 | 2.6686 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 50 uA mean, gain control frozen at that mean, both ranges, ff at 85 C and 1.62 V | at most 1 | 0 | mV | ff_cold temp=85 vdd=1.62 | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 100 uA mean, gain control frozen at that mean, both ranges, ff at 85 C and 1.62 V | at most 1 | 0 | mV | ff_cold temp=85 vdd=1.62 | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 200 uA mean, gain control frozen at that mean, both ranges, ff at 85 C and 1.62 V | at most 1 | 0 | mV | ff_cold temp=85 vdd=1.62 | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 500 uA mean, gain control frozen at that mean, both ranges, ff at 85 C and 1.62 V | at most 1 | 0 | mV | ff_cold temp=85 vdd=1.62 | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 1 mA mean, gain control frozen at that mean, both ranges, ff at 85 C and 1.62 V | at most 1 | 0 | mV | ff_cold temp=85 vdd=1.62 | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 1.29 mA mean, gain control frozen at that mean, both ranges, ff at 85 C and 1.62 V | at most 1 | 0 | mV | ff_cold temp=85 vdd=1.62 | 0 | 0 | met on the schematic |
| Largest rise of either TIA output from zero to twice the 1.3 mA mean, gain control frozen at that mean, both ranges, ff at 85 C and 1.62 V | at most 1 | 0 | mV | ff_cold temp=85 vdd=1.62 | 0 | 0 | met on the schematic |
| VDS - VDSAT of the post-amplifier's first tail over every transfer sweep, gain control frozen, ff at 85 C and 1.62 V | at least 0 | -3.292 | mV | ff_cold temp=85 vdd=1.62 | -3.292 | -3.292 | missed on the schematic |

Every locked row is met, now with the stretch row `overload_eye` as well: with gain control the channel decides 2 mApp in both ranges at an ideal and at a 9 dB extinction ratio with no bit error at every corner and at the ff, 85 C, 1.62 V crossing, and the high-range overload eye is 0.983 UI or more. Each 2 mApp case started from the operating point at the pattern mean within 4.6 mV of its null except the low-range 9 dB case at ff_cold (5.26 mV), whose search found no null within a quarter of the amplitude and which decided from the start (`doc/notes/range.md`). The post-amplifier's first tail keeps 76.9 mV or more over every 2 mApp period (W1). The stretch row `bw_low_stretch`, met before the redraw, now reads 1108 MHz at ss_hot against 1300 MHz: the 64 um shunts and the interleaved drawing add capacitance at the TIA input and output (`doc/notes/front_layout.md`).

Four rows are not met and stand in `signoff/pending` with their figures and attempts: the channel offset with the loop off (`offset_sigma`, 4.17 mV 1 sigma against 3.5 mV; the loop cancels it in use and `dcoc_offset` holds the residual), the low range's worst supply rejection at 1 GHz (`psrr_low_worst`, 245.9 uA/V against 100 uA/V), the post-amplifier's window with the control frozen at the 100 uA mean at ff, 85 C, 1.62 V (`transfer_window_ff_hot`, −3.29 mV against 0 mV), and the model's high-range loop corner at ss_cold (`model_dcoc_corner_high`, 10.81% against 10%). The loop's acquisition budget and its coarse slew are the next work and stay pending as `dcoc_acquisition` and `dcoc_fast_mode`.

The planted faults are all caught in that run: the replica dummy on the replica output fails `pm_replica_high`, the feedback switch on the wrong decode phase fails `zt_high`, the limiting amplifier's crossed neutralizing capacitors fail `limamp_bw`, the loop's swapped sense resistors fail `dcoc_loop`, and the signal TIA's shunt held off while the replica's follows the control fails `transfer_rise_1000u`. In `signoff/clevo_front.toml` the bleed gate drawn on the cascode bias track is caught by LVS. The low-range eye of the specification reads 0.826 UI at worst (ff_cold), down from 0.934 UI before the redraw; which of the drawing, the shunt's capacitance or the new mismatch draws of the extracted devices moved it was not traced.

`.ci/run` of that clone took 42 min 16 s of wall time and 272 CPU-minutes (16167 s user, 157 s system) on 8 cores, measured with `time`. That misses the aim of 25 minutes and 180 CPU-minutes, and a machine with 2 cores would need about 140 minutes, past CI's 120. The eye, link, range and model benches were made cheaper without dropping a corner, sample or row (`doc/notes/ci_time.md`), but the `dcop` deck, which now carries both offsets of each of its 500 mismatch runs, took about 114 CPU-minutes, because each of its four operating points with the loop closed needs gmin stepping, and the new `dcoc_null` bench's DC sweeps about 23. The CI time is listed in `signoff/pending` as `ci_time`.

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

`model/clevo.va` is a Verilog-A model of the channel (module `clevo_model`, pins `in`, `ref_in`, `outp`, `outn`, `range_hi`, `dcoc_en`, `vdd`, `vss`), compiled by `make model` with OpenVAF into `build/model/clevo.osdi` and loaded through `[spice] osdi` in `signoff/clevo.toml`. It holds the photodiode and bond wire, the shunt-peaked transfer of each range with two pole-zero pairs, both TIAs' large-signal DC transfer with its fold-back and the gain-control shunt across the feedback resistor, the control as a function of the net injected current, the replica and its filter, three poles that stand for the post-amplifier, limiting amplifier and buffer, limiting at the transistors' swings, an input-referred offset, input noise for `.noise` with a band-pass term for the followers' bump, and the offset-cancellation loop (integrator with reset, range-switched clamp and fast mode, injection into the replica). Its parameters are fitted anew at every corner by the command bench `model` (`python3 -m clevo.modelbench`), which simulates the transistors and the loop's block alone through signoff's header and netlist, fits the model with `clevo/modelfit.py` and simulates it. The equations, the fit and its failures are in `doc/notes/model.md`. In the CI run of commit 46dbd65 the model's channel bandwidth is within 0.49% (high) and 2.02% (low) of the transistors', its input noise within 4.02% and 2.56%, its TIA output at 2 mA with the control frozen at the 1 mA mean within 5.37% and 4.84%, and its low-range loop corner within 6.20%, at every corner. Its high-range loop corner is 10.81% off at ss_cold, against the 10% row, and is listed in `signoff/pending`.

The model runs the long records that the transistors cannot. `make acquisition` records the loop's acquisition at the largest and smallest loop gain of the fits (`doc/notes/acquisition.md`): on the loop before gain control and the reset repair (commit 3f06f00), and not rerun since, only the range change at 10 uApp at the largest gain is acquired within 1 ms, so the acquisition budget is listed in `signoff/pending`. `make eyes-model` draws its PRBS15 eyes with the loop on (0.992 UI low range and 0.994 UI high range at 50 uApp, commit c142932, on fits of the loop's first cut), and `make sensitivity` estimates the sensitivity from the model's PRBS15 eye against the transistors' `.noise` rms at Q = 7.03: 3.84 uApp at worst in the high range (tt) and 8.12 uApp in the low range (ff_cold), an estimate because ngspice's devices are silent in a transient (commit fffaaf8, `doc/notes/model_records.md`). The sensitivity was made on the first-phase forward path, without the limiting amplifier or the loop, and has not been rerun.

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
