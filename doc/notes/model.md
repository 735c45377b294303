# Behavioural model

`model/clevo.va` is one Verilog-A module, `clevo_model`, with the pins of `clevo` that a system bench needs: `in`, `ref_in`, `outp`, `outn`, `range_hi`, `vdd` and `vss`. It has no `ibias` pin. `make model` compiles it with OpenVAF into `build/model/clevo.osdi`, and `signoff/clevo.toml` names that file under `[spice] osdi`. Every internal state is a node with a `ddt` term, and nothing in it is discrete. A photocurrent source drives `in` directly, because the 600 fF photodiode and the 1 nH bond wire of `benches/photodiode.inc` are inside the model.

## Equations

The photocurrent is sensed by holding `in` at the TIA's input level `vin` through 1 Ohm. `ref_in` is held at `vref` in the same way. With s = jω, the transfer from the photocurrent to `tia_out − ref_out` is

    H_tia(s) = −H_in(s) · P_slow(s) · P_fast(s) · Z_peak(s)
    H_in(s)  = 1 / (1 + s·cd·(rb + rin) + s²·lb·cd)
    P(s)     = (1 + s·tzero) / (1 + s·tpole)
    Z_peak(s) = zt · (1 + s·m·tau) / (1 + s·tau + s²·m·tau²)

H_in is the photodiode and bond wire loaded by the TIA's input resistance rin. Z_peak is the shunt-peaked load, drawn in the module as a capacitor tau/zt across zt in series with an inductor m·zt·tau. m is L/(R²C), the peaking factor of `doc/notes/tia_peaking.md`, and tau is the RC time constant. The two pole-zero pairs carry what a single second-order section cannot: a slow droop of 0.7 dB by 100 MHz that both ranges show, and the pair near the loop's crossover.

The replica current reaches the same difference through zt/((1 + s·tref1)(1 + s·tref2)), the replica's response and its RC filter. The difference limits as vsat·tanh(x/vsat). The post-amplifier and buffer are a gain apost and three poles, with the output limit vosat·tanh(x/vosat) between the second and third pole. Each output is driven through 10 Ohm from vcm ± v/2. A constant current idd flows from `vdd` to `vss`.

Noise currents are injected beside the photocurrent: a white density nwhite, flicker nflicker/f, and a density that rises as ncap·(f/1 GHz)², made by a white voltage driving a capacitor. A white current nref enters the replica path, so its filter shapes it as it shapes the replica's own noise. In a transient the model is silent, as the transistors are.

Every parameter has a high-range and a low-range value. `range_hi` blends them through tanh((V(range_hi) − vdd/2)/20 mV), so a range change is continuous.

## Fit

The bench `model` is a command bench, `python3 -m clevo.modelbench`, that lists the four blocks in `cell`. At each corner it runs `benches/model.sp` on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so on the extracted `clevo_front` with the schematic post-amplifier, buffer and bias. For each range that deck writes the ac transfer from the photocurrent (to `tia_out − ref_out` and to `outp − outn`), the ac transfer from the replica current, the input-referred `.noise` density from 100 kHz to 10 GHz and a dc sweep of the photocurrent from 0 to 3 mA. `clevo/modelfit.py` then fits each range:

1. zt is the transfer at 1 MHz. rin, both pole-zero pairs, m and tau are fitted to the complex TIA transfer by least squares on the log of the ratio, from 54 starting points.
2. The replica poles come from the replica transfer, and apost and the three post-amplifier poles from the ratio of the channel transfer to the TIA transfer.
3. Every pole and zero is fitted again on both transfers together, with the channel's magnitude weighted five times between 0.5 and 1.5 times its −3 dB frequency.
4. vsat and vosat come from the dc sweep, and the levels, offset and supply current from its point at 25 uA.
5. The four noise densities are a non-negative least-squares fit to the squared density in relative terms, on the model's own transfers.

A fit takes the band down to 25 dB below the low-frequency value and up to 2.5 times the −3 dB frequency. The fitted card is written to `clevo_fit.lib` in the run folder, and `benches/model_check.sp` runs the model with it. No committed table feeds the sign-off. The bench prints `bw_error_high_pct` and `bw_error_low_pct`, the model's −3 dB frequency from the photocurrent to `outp − outn` against the transistors' over the same path, and with them the fitted zt, m, tau, rin, post gain and swings, and the input noise of both from 1 MHz to 500 MHz at the corner's temperature. The `ac` rows take their bandwidth at the TIA outputs, so their figures are higher than the channel's.

`tests/test_modelfit.py` recovers zt, m, tau, both swings and the −3 dB frequency within 2% from synthetic runs of known parameters, with each set given as the high range and as the low range, and fails on a missing file, a garbled row, a missing vector and a short sweep.

## Results

The `model` bench in the sign-off run `signoff run signoff/clevo.toml` of commit 51c8fb0 printed these figures (runs of `signoff sim signoff/clevo.toml model --corner C` at commit 8a69fb9 gave the same):

| Corner | Channel BW high, transistors / model (MHz) | Error | Channel BW low, transistors / model (MHz) | Error | Input noise high, transistors / model (nA) | Input noise low, transistors / model (nA) |
|---|---|---|---|---|---|---|
| tt | 1091.2 / 1092.3 | 0.11% | 1622.5 / 1625.8 | 0.20% | 88.8 / 87.2 | 141.7 / 146.2 |
| ss_hot | 901.1 / 902.0 | 0.09% | 1296.7 / 1297.6 | 0.07% | 97.5 / 92.6 | 143.4 / 144.0 |
| ss_cold | 1070.6 / 1072.9 | 0.21% | 1503.0 / 1504.9 | 0.13% | 75.6 / 73.4 | 109.8 / 111.9 |
| ff_cold | 1139.5 / 1122.7 | 1.47% | 1970.3 / 1980.0 | 0.49% | 82.4 / 83.9 | 139.6 / 145.7 |

| Corner | zt high (Ohm) | m high | tau high (ps) | zt low (Ohm) | m low | tau low (ps) |
|---|---|---|---|---|---|---|
| tt | 2881.9 | 1.380 | 117.9 | 1086.9 | 1.324 | 79.9 |
| ss_hot | 3312.7 | 1.372 | 153.9 | 1311.9 | 1.256 | 107.9 |
| ss_cold | 3195.9 | 1.550 | 123.3 | 1322.5 | 1.392 | 88.9 |
| ff_cold | 2441.4 | 1.235 | 93.7 | 907.9 | 1.294 | 62.1 |

The fitted m is an effective value of the closed loop, in which the section's shape absorbs the input pole and the loop. It is not the open-loop m of the load that `doc/notes/tia_peaking.md` computes (2.41 high and 0.74 low at tt). rin is weakly set by the data and moves between fits by a factor of two with no effect on the transfer inside the fitted band.

## Failures met

- With a single pole-zero pair the low range fitted with an rms log error of 0.22 and the fit placed its pair at 4 GHz, missing the 0.7 dB droop by 100 MHz. A second, slow pair bounded below 300 MHz brought both ranges under 0.01.
- With the staged fit alone, ff_cold missed the high range's channel bandwidth by 5.0% although the transfer fitted within 0.5% rms. There the channel sits between −2.5 and −2.9 dB from 700 MHz to 1.1 GHz, so 0.15 dB of error moves the −3 dB point by 5%. The joint fit weighted near the crossing brought it to 1.5%.
- `wire` is a keyword of OpenVAF, so the bond wire's branch is named `bondwire`.
- ngspice numbers its plots across analyses, so the deck reaches the noise spectrum with `setplot previous` rather than by name.

## What the model leaves out

The transistors' TIA output falls by about 0.54 V and then rises again above 1 mA as the clamp conducts; the model's tanh holds its level. The limiting acts on the difference of the two TIA outputs, so a large replica current is not limited on its own. Offset and mismatch are not modelled (`vos` is the typical channel's systematic offset), the input levels are fixed voltages, and the supply current does not move with the photocurrent.

## Refit with the limiting amplifier

With the restructured post-amplifier and the limiting amplifier, the channel has 50 dB to 65 dB of gain and six more poles after the TIA. The fit was left as it was: its three post-amplifier poles and one output limit now stand for the post-amplifier, the limiting amplifier and the buffer together, and `apost` carries the whole small-signal gain (about 510 at tt). In the CI run of commit 0c00eff the bandwidth error is 0.10% to 1.22% in the high range and 0.55% to 2.69% in the low range over the four corners, so the model needed no stage of its own for the limiting amplifier. The rms error of the TIA transfer fit (`fit_error_*_pct`) is 8.7% to 12.5% in the high range and 15.9% to 18.8% in the low range over the corners, and no earlier run recorded it for comparison. The model's low-range input noise reads 12% to 19% below the transistors' (152 to 202 nA over the corners), against 5% before. Neither has been traced yet.
