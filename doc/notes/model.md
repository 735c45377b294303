# Behavioural model

`model/clevo.va` is one Verilog-A module, `clevo_model`, with the pins of `clevo` that a system bench needs: `in`, `ref_in`, `outp`, `outn`, `range_hi`, `dcoc_en`, `vdd` and `vss`. It has no `ibias` pin. `make model` compiles it with OpenVAF into `build/model/clevo.osdi`, and `signoff/clevo.toml` names that file under `[spice] osdi`. Every internal state is a node with a `ddt` term, and nothing in it is discrete. A photocurrent source drives `in` directly, because the 600 fF photodiode and the 1 nH bond wire of `benches/photodiode.inc` are inside the model.

## Equations

The photocurrent is sensed by holding `in` at the TIA's input level `vin` through 1 Ohm. `ref_in` is held at `vref` in the same way. With s = jω, the transfer from the photocurrent to `tia_out − ref_out` is

    H_tia(s) = −H_in(s) · P_slow(s) · P_fast(s) · Z_peak(s)
    H_in(s)  = 1 / (1 + s·cd·(rb + rin) + s²·lb·cd)
    P(s)     = (1 + s·tzero) / (1 + s·tpole)
    Z_peak(s) = zt · (1 + s·m·tau) / (1 + s·tau + s²·m·tau²)

H_in is the photodiode and bond wire loaded by the TIA's input resistance rin. Z_peak is the shunt-peaked load, drawn in the module as a capacitor tau/zt across zt in series with an inductor m·zt·tau. m is L/(R²C), the peaking factor of `doc/notes/tia_peaking.md`, and tau is the RC time constant. The two pole-zero pairs carry what a single second-order section cannot: a slow droop of 0.7 dB by 100 MHz that both ranges show, and the pair near the loop's crossover.

The replica current reaches the same difference through zt/((1 + s·tref1)(1 + s·tref2)), the replica's response and its RC filter. The post-amplifier and buffer are a gain apost and three poles, with the output limit vosat·tanh((x + vos)/vosat) between the second and third pole, so the output offset vos sits inside the limit where the loop can null it. Each output is driven through 10 Ohm from vcm ± v/2. A constant current idd flows from `vdd` to `vss`.

Each TIA's large-signal transfer is a static map of its input current i applied ahead of its dynamics. Its output, counted from the level at zero light, is the smooth maximum of the linear drop −zt·i and a floor:

    level(i) = ½·(line + floor + √((line − floor)² + knee²)) − level₀
    line     = −zt·i
    floor    = floor₀ + slope·i + curve·i²

The floor is where the transistors' output stops falling and rises again as the clamp conducts, and knee sets the width of the bend. The signal TIA and the replica have their own floor, slope, curve and knee (the `_ref` parameters). The signal path carries −level(iph) into its pole-zero pairs, and the replica path carries −level(iref + iinject), so a large replica current folds back as the transistors do. `offset` adds a fixed voltage to `tia_out − ref_out`, an input-referred offset of the forward path stated at the TIA difference.

Noise currents are injected beside the photocurrent: a white density nwhite, flicker nflicker/f, a density that rises as ncap·(f/1 GHz)², made by a white voltage driving a capacitor, and a band-pass density nband·|s·t₁/((1 + s·t₁)(1 + s·t₂))|², made by two first-order sections. A white current nref enters the replica path, so its filter shapes it as it shapes the replica's own noise. In a transient the model is silent, as the transistors are.

### Gain control

The control follows the net injected current inet (injection less sink), as `gc` of `clevo_dcoc` does:

    gc = ½·(1 + tanh((inet − gc_onset)/gc_width)) · (gc_base + gc_slope·ln(1 + relu(inet − gc_onset)/gc_current))

so it sits at vss below the onset and rises with the follower's VSG above it. A non-negative `hold_net` holds inet for the control alone, as a bench holds `gc` from a source. Each TIA carries its shunt as an internal node (`shunt_signal`, `shunt_replica`) whose voltage is the linear drop d, the root of

    d/zt + ½·kshunt·(relu(x + d)² − relu(x)²) = i,    x = gc − vshunt

which is a square-law nfet across zt with its source on the falling output and its drain on the input. vshunt is the zero-light output level plus the threshold. The simulator solves the node with the rest of the circuit, and −d takes the place of the line −zt·i in `level`, so the floor and fold-back are kept. kshunt and vshunt have a value per range, and the replica uses the signal TIA's.

### Offset-cancellation loop

The integrator is the node `store`, a voltage v with dv/dt = k·rate·vlin·tanh((V(outp) − V(outn))/vlin). rate is the integrator's slope per volt of output error, vlin is the error at which its input pair saturates, and k is 1 in tracking and kfast in the fast mode. The injected current into the replica input is gm_inject·v − isink while the loop is active. v is held between 0 (the reset level, where only the fixed sink flows) and (iclamp + isink)/gm_inject, so the injected current runs from −isink to iclamp. gm_inject and iclamp are switched with the range, and v is kept across a range change, as the integrator's capacitor keeps its voltage.

The loop is active when `dcoc_en` is above vdd/2 and the bias is up. The bias is a node that follows a step of `vdd` past vbias_on with the time constant tbias, and counts as up from half way. While the loop is inactive, `store` is pulled to 0 within about 10 ns and no current is injected. A transient that starts with `vdd` or `dcoc_en` at 0 therefore starts from reset, whatever the operating point.

The fast mode runs for tfast after the loop becomes active (after power-up or `dcoc_en` rising) and after a range change, and while the output rests beyond vquiet with no transitions. The timer is a node that charges towards 1 with the time constant tfast/ln 2 and ends the fast mode as it passes one half. It is held at 0 while the loop is inactive, and a range change, seen as the range blend moving faster than a 20 ns low-pass of itself, resets it. The output counts as quiet when a 200 ns average of its distance from its own 20 ns average falls below vquiet, so a run of 15 identical bits at 622 Mb/s does not trigger it.

Every parameter has a high-range and a low-range value. `range_hi` blends them through tanh((V(range_hi) − vdd/2)/20 mV), so a range change is continuous.

## Fit

The bench `model` is a command bench, `python3 -m clevo.modelbench`, that lists the blocks in `cell`. At each corner it runs `benches/model.sp` on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so on the extracted `clevo_front` with the other blocks as schematic. For each range that deck writes, with the loop off and the replica fed 25 uA, the ac transfer from the photocurrent (to `tia_out − ref_out` and to `outp − outn`), the ac transfer from the replica current, the input-referred `.noise` density from 100 kHz to 10 GHz, a dc sweep of the photocurrent from 0 to 3 mA and a dc sweep of the replica current from 0 to 3 mA. With the loop on and `ref_in` open it writes the channel's ac transfer from 100 Hz to 10 MHz. `benches/model_dcoc.sp` then runs `clevo_dcoc` alone with the bias tree, its sense inputs at the channel's output common mode and its injection held at the replica input's level. It sweeps the integrator node from 0 to vdd and the output error over ±150 mV with the integrator held at vdd/2, and solves the integrator left free with ±300 mV of error, with the loop enabled and in reset. `clevo/modelfit.py` then fits each range:

1. zt is the transfer at 1 MHz. rin, both pole-zero pairs, m and tau are fitted to the complex TIA transfer by least squares on the log of the ratio, from 54 starting points.
2. The replica poles come from the replica transfer, and apost and the three post-amplifier poles from the ratio of the channel transfer to the TIA transfer.
3. Every pole and zero is fitted again on both transfers together, with the channel's magnitude weighted five times between 0.5 and 1.5 times its −3 dB frequency.
4. floor, slope, curve and knee of each TIA come from its dc sweep by least squares, with zt from step 1. vosat, the levels, offset and supply current come from the photocurrent's sweep at 25 uA.
5. The five noise densities are a non-negative least-squares fit to the squared density in relative terms, on the model's own transfers, with the band-pass source's two corners searched on a grid of 60 steps from 0.3 MHz to 500 MHz.
6. iclamp and isink are the injected currents with the integrator free at +300 mV and −300 mV of error, and the current in reset must be below 0.1 uA. gm_inject is the slope of the injected current against the integrator's level between 20% and 80% of the clamp, and vlin comes from a fit of the integrator's current to itail·tanh(error/vlin). The integrator's rate is 2π·fc/(gm_inject·Z), where fc is the transistors' closed-loop high-pass corner (the lowest frequency at which the loop-on transfer reaches 1/√2 of its value at 1 MHz) and Z is that transfer's magnitude at 1 MHz.

kfast (50), tfast (20 us), vquiet (0.1 V), vbias_on (1.2 V) and tbias (2 us) are not fitted, because `clevo_dcoc` has no fast mode yet and the bias tree's start is not part of these runs.

A fit takes the band down to 25 dB below the low-frequency value and up to 2.5 times the −3 dB frequency. The fitted card is written to `clevo_fit.lib` in the run folder, and `benches/model_check.sp` runs the model with it: ac, noise and both dc sweeps with the loop off, and the ac transfer with the loop on and `ref_in` open. No committed table feeds the sign-off. The bench's figures and their rows (each at most 10%):

| Row | Figure | Comparison, model against transistors |
|---|---|---|
| `model_bw_high`, `model_bw_low` | `bw_error_RANGE_pct` | −3 dB frequency from the photocurrent to `outp − outn` |
| `model_noise_high`, `model_noise_low` | `noise_error_RANGE_pct` | input noise integrated from 1 MHz to 500 MHz |
| `model_level_high`, `model_level_low` | `level_2m_error_RANGE_pct` | signal TIA output from zero light to 2 mA, the ones of a 2 mApp pattern, with the control at the 1 mA mean's value |
| `model_dcoc_corner_high`, `model_dcoc_corner_low` | `dcoc_corner_error_RANGE_pct` | closed-loop high-pass corner with the loop on |

The bench also prints the fitted parameters, the replica's level error at 1 mA (`ref_level_1m_error_RANGE_pct`), the rms errors of the dc and noise fits, and the loop's tracking slew rate·vlin·gm_inject. The `ac` rows take their bandwidth at the TIA outputs, so their figures are higher than the channel's.

`tests/test_modelfit.py` recovers zt, m, tau, vosat, both TIAs' dc transfers and the −3 dB frequency from synthetic runs of known parameters, with each set given as the high range and as the low range, recovers the noise densities with the band-pass source and gives that source nothing when the data lacks it, and recovers the loop's corner, rate, gm_inject and vlin at three ratios of corner to gain. It fails on a missing file, a garbled row, a missing vector, a short ac or dc sweep, a dc sweep that never reaches the floor, a garbled integrator sweep, a missing limit, a current in reset and an injection sweep that does not span its range. It also recovers the control's five parameters and the shunt's kshunt and vshunt (within 5% and 10 mV), tells a doubled shunt and a reversed order of controls apart, checks that the shunt's drop solves its equation, and fails on a short, garbled or onset-less control sweep and on a short, garbled or single frozen transfer.

## Results

In the CI run of commit 5841e3b, on the final `clevo_dcoc` (fast pair, 102 pF integrator), every model row was met at the four corners: channel bandwidth within 1.21% (high) and 2.69% (low), input noise within 2.45% and 1.58%, the TIA output at 2 mA within 0.22% and 0.23%, and the loop's corner within 9.90% (high, ss_cold: 45.69 kHz on the transistors against 41.17 kHz) and 5.92% (low, ss_cold). The loop's corner is the row with the least margin. A likely cause, not traced, is that the fit takes the injection's gm as a straight line over the middle of its range, while the transistors' injection bends near its turn-on, where the loop sits at no light.

The tables below are from `signoff sim signoff/clevo.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` at commit 4cbc586, with the first cut of `clevo_dcoc` (commit e8b52a5). Every row of the table above was met at the four corners.

| Corner | Channel BW high, transistors / model (MHz) | Error | Channel BW low, transistors / model (MHz) | Error | Input noise high, transistors / model (nA) | Error | Input noise low, transistors / model (nA) | Error |
|---|---|---|---|---|---|---|---|---|
| tt | 1022.7 / 1021.5 | 0.11% | 1521.1 / 1529.3 | 0.54% | 103.5 / 104.0 | 0.54% | 200.0 / 203.1 | 1.56% |
| ss_hot | 857.5 / 861.7 | 0.49% | 1262.2 / 1283.5 | 1.69% | 110.6 / 108.5 | 1.89% | 193.9 / 195.7 | 0.93% |
| ss_cold | 1010.9 / 1023.3 | 1.22% | 1505.8 / 1546.6 | 2.71% | 87.5 / 86.9 | 0.74% | 151.9 / 153.8 | 1.26% |
| ff_cold | 1149.5 / 1140.2 | 0.81% | 1799.8 / 1788.6 | 0.62% | 98.4 / 100.8 | 2.44% | 201.7 / 204.8 | 1.54% |

| Corner | TIA output, 0 to 2 mA, high, transistors / model (mV) | Error | Same, low (mV) | Error | Floor high / low (mV) | Loop corner high, transistors / model (kHz) | Error | Loop corner low (kHz) | Error |
|---|---|---|---|---|---|---|---|---|---|
| tt | −488.4 / −489.3 | 0.19% | −482.9 / −483.8 | 0.19% | −543 / −525 | 8.42 / 8.21 | 2.50% | 5.22 / 5.16 | 1.19% |
| ss_hot | −475.1 / −476.0 | 0.18% | −470.5 / −471.6 | 0.23% | −551 / −541 | 4.23 / 4.10 | 3.16% | 2.57 / 2.53 | 1.51% |
| ss_cold | −578.1 / −578.5 | 0.08% | −574.6 / −575.5 | 0.16% | −632 / −617 | 56.87 / 55.46 | 2.47% | 42.39 / 41.87 | 1.22% |
| ff_cold | −500.3 / −501.4 | 0.22% | −492.7 / −493.6 | 0.18% | −529 / −507 | 14.49 / 14.22 | 1.87% | 9.28 / 9.20 | 0.88% |

| Corner | rate high / low (1/s) | gm_inject high / low (uA/V) | iclamp high / low (uA) | isink (uA) | vlin (mV) | Tracking slew high / low (nA/us) |
|---|---|---|---|---|---|---|
| tt | 104.2 / 104.5 | 343 / 563 | 221 / 373 | 34.5 | 77.1 | 2.76 / 4.54 |
| ss_hot | 47.7 / 45.2 | 282 / 457 | 153 / 260 | 33.3 | 122.7 | 1.65 / 2.54 |
| ss_cold | 230.0 / 258.1 | 305 / 493 | 110 / 190 | 30.0 | 76.8 | 5.39 / 9.78 |
| ff_cold | 218.2 / 226.8 | 427 / 708 | 313 / 528 | 35.6 | 75.0 | 6.99 / 12.04 |

The rms error of the dc fits is 1.6 mV to 2.3 mV over a sweep of about 0.55 V. The replica's sweep matched the signal TIA's to the last digit at every corner, since the two cells are drawn alike, and the replica's level at 1 mA is within 0.4% of the transistors'. The integrator's rate fitted in the two ranges agrees within 12% at every corner, as it should for a property of the integrator alone, which is some evidence that the structure of the model's loop is right. The largest loop corner is the high range at ss_cold and the smallest the low range at ss_hot, so the acquisition records take those two fits.

The fitted m is an effective value of the closed loop, in which the section's shape absorbs the input pole and the loop. It is not the open-loop m of the load that `doc/notes/tia_peaking.md` computes (2.41 high and 0.74 low at tt). rin is weakly set by the data and moves between fits by a factor of two with no effect on the transfer inside the fitted band. The rms error of the TIA transfer fit (`fit_error_*_pct`) is 8.7% to 12.5% in the high range and 15.9% to 18.8% in the low range over the corners, as in the CI run of commit 0c00eff.

## Input noise after the post-amplifier's restructure

With the pfet followers and their 4 pF bypass capacitors, the model's low-range input noise read 12% to 19% below the transistors' (CI run of commit 0c00eff) and 16.0% at tt in a run of this bench at commit 48b34c4. The spectra that the bench writes (`noise_RANGE.txt` against `model_noise_RANGE.txt`) placed the shortfall in one band. At tt the transistors' input density rises from 11.1 pA/√Hz at 1 MHz to 18.9 at 10 MHz and 19.1 at 30 MHz and falls back to 9.3 at 100 MHz (low range), and from 4.9 to 7.6 and back to 4.3 pA/√Hz in the high range. The model had no source that makes such a bump, so its non-negative fit spread the band over the white and replica densities and read 11.6 and 10.1 pA/√Hz at 10 and 30 MHz. A `.noise` run of the low range at tt with per-device output (3 MHz to 95 MHz, two points a decade) lists the resistors only, since the kit's MOSFETs give no per-device entry here. Among them the bias tree's filter resistor `xrfilt` carries 4.8%, 11.4%, 4.9% and 0.5% of the density at 3, 9.5, 30 and 95 MHz, the same band. That points to bias noise reaching the TIA outputs through the followers, whose sources are fed from `vbp`, and through their bypass capacitors, but the MOSFETs' share was not separated. The band-pass source of the model, fitted with its corners, brought the integrated noise within 2.5% in both ranges at every corner, and the rms error of the noise fit from 37% and 44% to 26% and 30% at tt. Its corners fall between 13 MHz and 28 MHz at the four corners.

## Gain control and ramps

The bench's dc transfers are slow transient ramps, since under `set ngbehavior=hsa` every point of a `dc` sweep of the channel steps gmin. In `benches/model.sp` a B source adds `v(ramp)·v(signal)` (or `v(replica)`) to the input, with a unit PWL ramp over 4 us and a largest step of 20 ns, and `linearize` gives 201 points up to 2.5 mA, one of them at the 25 uA operating point. In `benches/model_dcoc.sp` the integrator is ramped from 0 to vdd over 100 us, writing the net injection and `gc`, and the sense sweep takes 10 mV steps. `benches/model_control.sp` ramps the photocurrent into `clevo_front` with the post-amplifier as its load (no limiting stages) with `gc` held by a source at the block's value at the means of 0.25, 0.5, 1 and 1.4 mA, taken from the block's ramp. `clevo/modelfit.py` fits the control to the block's ramp of both ranges (`fit_control`) and kshunt and vshunt of each range to the four frozen ramps (`fit_shunt`), with zt and the fold from the control at vss. `benches/model_check.sp` runs a second instance, `clevo_held`, with `hold_net` at 1 mA, and the rows `model_level_*` now read the signal TIA's level at 2 mA with the control at the 1 mA mean's value. The zero-control comparison is printed as `level_2m_nocontrol_*`.

The ramps were checked against the dc sweeps of the previous bench at tt on the extracted front end (runs `build/model/base_tt` at commit 493ef38 and `build/model/gc_tt` at commit ff6ae66). Both TIAs' outputs at 0, 0.5, 1, 2 and 2.5 mA agree within 0.2 mV in both ranges, except the low-range replica at 0.5 mA, inside its fold, at 1.6 mV.

The block's control at tt (`clevo_dcoc` with `inject` held at 0.68 V, integrator forced, high range):

| Net current (uA) | −34.5 | 26 | 111 | 564 | 1388 | 2124 |
|---|---|---|---|---|---|---|
| `gc` (V) | 0 | 0.21 | 1.18 | 1.34 | 1.46 | 1.51 |

The low range gives the same curve within 30 mV. The forced integrator takes the injection to 2.4 mA, and the free integrator's clamp (`iclamp`) is 1.66 mA high and 1.68 mA low, so the model's injection reaches the 1.4 mA balance.

At tt (`signoff sim signoff/clevo.toml model --corner tt --out build/model/gc_tt4`, commit 4d30bf0, extracted front end) the block's control is 1.273, 1.345, 1.430 and 1.475 V at net currents of 0.25, 0.5, 1 and 1.4 mA in the high range, and the signal TIA's level at 2 mA with `gc` held at those values is −223, −164, −97.5 and −66 mV. Every row of the bench is met:

| Figure (tt) | High | Low |
|---|---|---|
| `bw_error_RANGE_pct` | 0.29 | 0.35 |
| `noise_error_RANGE_pct` | 0.39 | 2.48 |
| `level_2m_error_RANGE_pct` (control at the 1 mA mean) | 2.17 | 3.98 |
| `level_2m_transistors_RANGE_mv`, `level_2m_model_RANGE_mv` | −97.5, −95.4 | −94.7, −90.9 |
| `level_2m_nocontrol_error_RANGE_pct` | 0.44 | 0.02 |
| `dcoc_corner_error_RANGE_pct` | 8.87 | 5.07 |
| `gc_1m_transistors_RANGE_v`, `gc_1m_model_RANGE_v` | 1.430, 1.428 | 1.428, 1.428 |
| kshunt (mA/V²), vshunt (V) | 169.6, 1.359 | 179.6, 1.358 |
| `shunt_fit_error_RANGE_mv` | 5.5 | 5.4 |
| `dcoc_clamp_RANGE_ua` | 1662 | 1677 |

The control's fit (`gc_fit_error_mv`) is 11.1 mV rms, and vosat is 257 mV in both ranges.

The other corners were run one at a time with `signoff sim signoff/clevo.toml model --corner CORNER --out build/model/gc_CORNER` on the code of commit 4d30bf0, extracted front end:

| Corner | `level_2m_error` high, low (%) | `dcoc_corner_error` high, low (%) | CPU-s |
|---|---|---|---|
| ss_cold | 3.38, 2.99 | 11.86 (49.5 kHz against 43.6 kHz), 7.47 | 68.9 |
| ff_cold | 2.75, 4.84 | 6.94, 4.42 | 72.1 |
| ss_hot (commit 00f4667, `build/model/gc_ss_hot2`) | 5.37, 3.89 | 10.59, 5.90 | 59.8 |
| tt (commit 00f4667, `build/model/gc_tt5`) | 2.17, 3.98 | 8.88, 5.08 | 63.1 |

`model_dcoc_corner_high` is missed at ss_cold and ss_hot, with the model's corner below the transistors' at every corner (8.9% at tt), and every other row is met. The cause was not found in the time; the model's injection is linear at the fitted gm_inject, 13.1 mA/V taken between 20% and 80% of the clamp, where the bank carries most of the current, while the rate is scaled from the transistors' corner with that same gm. At ss_hot the bench stopped in the fit of the integrator's current against the error, whose sweep now has 31 points. The solver stalled at its start because the tail current (0.59 nA) was a parameter beside volts, with the median residual at 8%. The current is now fitted in units of its span from three starts of vlin, which gives vlin 87.4 mV on that run's data in both ranges and 78.2 mV on the tt run's.

### CPU time

`/usr/bin/time -f %U signoff sim signoff/clevo.toml model --corner tt --out build/model/base_tt` at commit 493ef38 (dc sweeps) used 1327 CPU-s and was stopped by signoff after 30 minutes without finishing, with four workers on the machine. The transistor deck alone took 22 minutes, and the block's forced-integrator sweep about 150 CPU-s a range. With the ramps every deck of the bench, transistors, block, frozen control and model, runs in 60.0 CPU-s at tt (run `build/model/gc_tt4`, commit 4d30bf0).

## Failures met

- The first form of the shunt solved its drop inside an analog function with 24 of Newton's steps. With it the model's operating point with the loop on failed every gmin and source stepping in ngspice. The drop is now an internal node per TIA, which the simulator solves, and the operating point converges with dynamic gmin stepping.
- With the loop on and `ref_in` open, the model's operating point at tt settled with the integrator at its clamp (1.66 mA of injection, `outp − outn` at +0.11 V), so its high-pass transfer was zero and the bench stopped with "the loop's transfer shows no high-pass corner". The model of commit 493ef38 with the same fitted card does the same, so the cause is not the gain control. vos, fitted as the output at 25 uA, was 0.186 V against a limiting swing vosat of 0.075 V, and it was added after the limiter, so no integrator level could bring the error below zero. The channel's gain of about 507 from the TIA difference to the outputs leaves a linear range of about ±0.5 mV of TIA difference, between two samples of the ramp (13 uA apart) as it was between two points of the earlier 10 uA sweep, so both vos and vosat were read from limited samples. The offset now sits inside the limiter, vout = vosat·tanh((apost·v + vos)/vosat), the ramps run to 2.5 mA so that 25 uA is a sample, and vos is set so that the model's output meets the transistors' at that sample, with vosat fitted to the whole sweep. ngspice ignores a `.nodeset` on the model's internal node `nrx#store`.
- The first fit of the control put gc_current at 0.24 uA and gc_base at 0.51 V, mimicking the onset's step, and the held model's level at 2 mA was −113 mV high and −108 mV low against the transistors' −97.5 mV and −94.7 mV (16% and 14%, run `build/model/gc_tt2` at commit c1232f6). With the onset's width fitted and gc_current bounded above 5 uA, the same block ramp gives an rms error of 11 mV and a control of 1.272, 1.342, 1.428 and 1.474 V at the four means against the block's 1.273, 1.345, 1.430 and 1.475 V.
- In `benches/model.sp` an `alter` of the replica's dc value outlives `alterparam dcoc=1` and `reset`, so the first ramped bench ran the loop-on case with 25 uA still in the replica. The deck now sets the replica's source around the loop-on runs.

- With a single pole-zero pair the low range fitted with an rms log error of 0.22 and the fit placed its pair at 4 GHz, missing the 0.7 dB droop by 100 MHz. A second, slow pair bounded below 300 MHz brought both ranges under 0.01.
- With the staged fit alone, ff_cold missed the high range's channel bandwidth by 5.0% although the transfer fitted within 0.5% rms. There the channel sits between −2.5 and −2.9 dB from 700 MHz to 1.1 GHz, so 0.15 dB of error moves the −3 dB point by 5%. The joint fit weighted near the crossing brought it to 1.5%.
- `wire`, `floor` and `timer` are keywords of OpenVAF, so the bond wire's branch is named `bondwire`, the level function's argument `base` and the timer node `fast_time`.
- ngspice numbers its plots across analyses, so the deck reaches the noise spectrum with `setplot previous` rather than by name. The model's internal nodes are read as `nrx#peak` and `nrx#filtered`.
- The first form of the fast-mode timer charged linearly up to a stop, so at the operating point its node had no conductance and ngspice reported a singular matrix and fell back to an operating point from a transient that left the loop 76 mV off balance. The timer now charges exponentially towards 1, which gives it a conductance at dc.
- The clamp of the integrator first used smooth corners 0.1 mV wide with a gain of 10⁸/s, whose tail pulled 2.8 V/s at 90 mV from the corner, as much as the integrator's input at 7 mV of error. The corners are now 10 uV wide with a gain of 10⁶/s, which leaves 0.3 mV/s.
- A low-range acquisition record at the ss_hot fit stopped at 14.3 us with a timestep too small, at an instant when only the pattern moved, and two more low-range records stopped the same way. The detectors of the fast mode then squared with `pow(x, 2)` and took `abs()`. With products and a smooth magnitude in their place, the same deck ran to its end.
- The integrator's current in the block run is about 1 nA, and at ss_cold three of the 301 points of its sweep strayed to 7 nA to 57 nA where the solver stepped its gmin. The fit of vlin takes a robust loss and judges its median residual. The block run first printed the free integrator's currents into the log, where ngspice's notes on stderr split a line at ff_cold, so the deck writes them to files.

## What the model leaves out

The input levels are fixed voltages, so the rise of the TIA input with a large current (0.69 V to 1.25 V at 2 mA in the high range at tt) is not modelled, and the supply current does not move with the photocurrent. The post-amplifier's tail, which loses its headroom when both TIA outputs sit low at 2 mApp (W1, D4), is linear in the model. `offset` is a fixed voltage, not a mismatch draw, and `vos` stays the typical channel's systematic offset. The injected current is linear in the integrator's level between the sink and the clamp, while the transistors' injection bends near its turn-on. The model's fast mode takes the block's slew factor of 50 and its timer of 188 us from the block's design and its transient at tt, not from a fit, and its bias start is the plan's. Near balance the block's fast pair is only about 19.5 times the tracking rate, which the model's factor of 50 overstates.

## Injection slope below the overload bank

The loop's corner rows are taken at no light and at the 25 uA mean, where only the first injection units conduct, but the injection's slope was fitted over 20% to 80% of the clamp, where the overload bank adds its units. The slope is now fitted from the null up to a fifth of the clamp. With the model bench of the commit after ca1703e (`signoff sim signoff/clevo.toml model --corner ss_cold,ss_hot -j 2`), the high-range corner error moved from 11.86% to 10.81% at ss_cold and from 10.59% to 9.85% at ss_hot, and the low range reads 6.20% and 5.05%. The ss_cold figure still misses the 10% row and is listed in `signoff/pending`; its cause was not traced further.
