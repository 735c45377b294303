# PRBS15 records of the behavioural model

The fitted behavioural model (`model/clevo.va`, card `clevo_fit.lib` from the `model` bench) is driven with one whole period of PRBS15, 32767 bits, after a lead-in. Its eyes are drawn for the three cases of the specification at the tt fit. With the transistors' `.noise` results from the same bench, the model's inner eye gives an estimate of each range's sensitivity at the four sign-off corners.

## Running

| Target | Commands | Output |
|---|---|---|
| `make eyes-model` | `signoff sim signoff/clevo.toml model --corner tt --out build/records/eyes/model`, then `python3 -m clevo.modeleye eyes --fit tt=build/records/eyes/model/spec/model/tt --out build/records/eyes --plots doc` | three PNGs in `doc/`, runs in `build/records/eyes/` |
| `make sensitivity` | `signoff sim signoff/clevo.toml model --corner C --out build/records/sensitivity/model_C` for tt, ss_hot, ss_cold and ff_cold in turn, then `python3 -m clevo.modeleye sensitivity` with the four fits | printed figures, runs in `build/records/sensitivity/` |

Both targets run `make gds` and `make model` first and stay outside `make test`. Every figure below is from commit 30f3c6f, on the extracted front end with the post-amplifier, buffer and bias as schematic. `clevo.modeleye` runs two ngspice processes at a time, each on one thread.

| Run | Wall time |
|---|---|
| `make eyes-model` (model bench at tt, three eyes) | 128 s |
| `make sensitivity` (model bench at four corners, ten model runs) | 376 s |
| Step-size check (three eyes at half the step) | 178 s |

The `model` bench met both of its rows at every corner used here, with bandwidth errors of 0.80% to 5.02% (the largest in the high range at ff_cold).

## Model eye deck

`benches/model_eye.sp` is filled by `clevo.modeleye` in the way `benches/model_check.sp` is filled by the model bench. The pattern drives `in` directly, since the model holds the 600 fF photodiode and the 1 nH bond wire. `ref_in` carries the pattern mean (half the peak-to-peak current), `range_hi` is taken to vdd or to 0 through 10k, and each output carries 100 fF. The supply is the corner's, read from `signoff/clevo.limits.toml`.

Each run writes its own pattern into its folder under `build/` with `python3 -m clevo.prbs --order 15 --periods 1 --lead-in 256 --behavioural`. The lead-in is the last 256 bits of the period, so the measured period starts with the history of a repeated pattern. It lasts 205 ns at 1.25 Gb/s and 411 ns at 622.08 Mb/s, against slowest time constants of 2.9 ns to 5.1 ns in the eight fits. As a check, the output over the second half of the lead-in is compared with the same bits at the end of the period. They differ by at most 0.89 mV in the 2 mApp eye, 0.08 mV in the other eyes and 0.016 mV in the sensitivity runs.

The output is stored on a print grid of UI/64 (`.options interp`), and the maximum time step is fixed at UI/160, which is 5.0 ps at 1.25 Gb/s and 10.0 ps at 622.08 Mb/s.

The pattern is a B source, `i=pwl(time, ...)`, rather than the I source of the PRBS7 benches. ngspice searches an I source's PWL corners from the first one at every time step, so the run time grows with the square of the pattern's length. A scratch run of the low-range eye with the I source took 8 min 7 s. Over the first 2 us the two forms gave outputs within 27 uV of each other, on an output of up to 162 mV, and took 17.1 s and 6.6 s. These scratch runs were made before the B source was added to `clevo.prbs`. The B source looks its corners up by bisection, and a whole run now takes about a minute. `clevo.prbs` also writes the corner times of a long pattern with enough digits for 0.1 ps. The committed PRBS7 patterns are unchanged.

## Eyes at the tt fit

The horizontal eye is taken by `clevo.eye` over all 32767 UI, as one UI less the peak-to-peak spread of the zero-crossing phases. The inner eye is the lowest sample of a 1 less the highest sample of a 0, taken at 64 phases a UI with the latency searched from 0 to 32 bits (`clevo.sensitivity.inner_eye`). The best phase is counted from the start of the bit at the input.

| Range | Rate | Amplitude | Horizontal eye | Inner eye at the best phase | Best phase | Plot | PNG size |
|---|---|---|---|---|---|---|---|
| low | 1.25 Gb/s | 50 uApp | 0.9758 UI | 272.1 mV | 0.594 UI | `doc/eye_model_low_1g25_50u_tt.png` | 41 kB |
| high | 622.08 Mb/s | 50 uApp | 0.9806 UI | 612.5 mV | 0.984 UI | `doc/eye_model_high_622m_50u_tt.png` | 33 kB |
| high | 622.08 Mb/s | 2 mApp | 0.9823 UI | 1422 mV | 0.984 UI | `doc/eye_model_high_622m_2m_tt.png` | 27 kB |

Each plot folds the whole period, with no trace left out, at 8 by 5 in and 100 dpi.

![Low range, 1.25 Gb/s, 50 uApp](../eye_model_low_1g25_50u_tt.png)

![High range, 622.08 Mb/s, 50 uApp](../eye_model_high_622m_50u_tt.png)

![High range, 622.08 Mb/s, 2 mApp](../eye_model_high_622m_2m_tt.png)

The transistors' low-range PRBS7 eye at tt opens 0.983 UI (`make eye-plot`, commit 835cac7), and the model's PRBS15 eye opens 0.976 UI. The model limits a large signal only through its two tanh stages and carries none of the overload clamp's behaviour, so its 2 mApp eye says nothing about the transistors' `overload_eye` row (0.641 UI at ss_hot in the sign-off run of commit 835cac7).

## Step-size check

The three eyes were run once more with the maximum step halved to UI/320, by `python3 -m clevo.modeleye eyes --fit tt=build/records/eyes/model/spec/model/tt --out build/records/eyes_half --max-steps 320`.

| Eye | Horizontal eye, UI/160 | Horizontal eye, UI/320 | Change | Inner eye change |
|---|---|---|---|---|
| low, 1.25 Gb/s, 50 uApp | 0.97581 UI | 0.97582 UI | 1.1e-5 UI | −0.004 mV |
| high, 622.08 Mb/s, 50 uApp | 0.98058 UI | 0.98059 UI | 6.4e-6 UI | +0.07 mV |
| high, 622.08 Mb/s, 2 mApp | 0.98229 UI | 0.98236 UI | 7.3e-5 UI | 0.000 mV |

Every change is far below 0.01 UI, so UI/160 is kept.

## Sensitivity estimate

ngspice's devices make no noise in a transient, so the model's eye is noiseless and the noise is taken from the transistors' `.noise` run. The output rms of the transistors is

σ² = ∫ inoise(f)² · |H(f)|² df over 100 kHz to 10 GHz,

where inoise is their input-referred density (`noise_RANGE.txt`, referred to the photocurrent source) and H is their own transfer from the photocurrent to outp − outn (`ac_RANGE.txt`), both from the model bench at the same corner. The model is run at 5 uApp, where its limiters are within 0.1% of linear, at the range's own rate (622.08 Mb/s high, 1.25 Gb/s low). Its inner eye height h at the best phase gives the estimate I = 5 uApp · 2Qσ / h with Q = 7.03, a bit-error ratio of 1e-12. The simple figure for comparison is 2Q times the input-referred rms over the same band.

| Corner | Range | σ at the output | Input-referred rms | Inner eye at 5 uApp | Sensitivity estimate | 2Q times input rms |
|---|---|---|---|---|---|---|
| tt | high | 3.275 mV | 2777 nA | 65.88 mV | 3.50 uApp | 39.1 uApp |
| ss_hot | high | 3.298 mV | 3821 nA | 72.46 mV | 3.20 uApp | 53.7 uApp |
| ss_cold | high | 5.141 mV | 2539 nA | 132.2 mV | 2.73 uApp | 35.7 uApp |
| ff_cold | high | 2.694 mV | 1927 nA | 55.85 mV | 3.39 uApp | 27.1 uApp |
| tt | low | 2.604 mV | 2876 nA | 27.56 mV | 6.64 uApp | 40.4 uApp |
| ss_hot | low | 2.833 mV | 3979 nA | 32.98 mV | 6.04 uApp | 55.9 uApp |
| ss_cold | low | 3.776 mV | 2653 nA | 56.05 mV | 4.74 uApp | 37.3 uApp |
| ff_cold | low | 2.083 mV | 1995 nA | 21.28 mV | 6.88 uApp | 28.1 uApp |

The largest estimate of the high range is 3.50 uApp at tt, and that of the low range is 6.88 uApp at ff_cold. At ss_cold the gain rises more than the noise, which gives the smallest estimates.

The scaling was confirmed at tt by one model run per range at the estimated amplitude. At 3.495 uApp the high range's inner eye is 46.07 mV, a Q of 7.033, and at 6.642 uApp the low range's is 36.61 mV, a Q of 7.029.

The simple figure is about ten times the estimate. The input-referred density rises with frequency, because of the photodiode's capacitance, and the band runs far above the channel's bandwidth, where the channel's own roll-off removes that noise from σ.

### Band

The transistors' `.noise` sweep in `benches/model.sp` stops at 10 GHz, so the band ends there rather than at 20 GHz. The octave above cannot add much. With the density rising in proportion to frequency from its 10 GHz value and the channel gain held at its 10 GHz value, which bounds both from above, it would raise σ by at most 1.2% (low range, ff_cold) and by 0.7% or less elsewhere. The ac sweep starts at 1 MHz, and the channel is dc-coupled, so its 1 MHz gain is held from 100 kHz to 1 MHz. Starting the band at 1 MHz instead changes σ by 0.03% or less.

## What these figures are and are not

Every sensitivity figure above is an estimate. It takes the noise at the decision point as Gaussian with the same σ on both levels, with the slicer at the middle of the inner eye. It holds the noise of the front end only, because the transistors' `.noise` is taken at `tia_out` − `ref_out` and referred to the input from there. The post-amplifier's and the buffer's own noise is therefore left out, and the estimates are low by that amount.

The following were not run. No transistor transient of PRBS15 was made, so the eyes are the model's alone and are not compared with the transistors beyond the PRBS7 figure above. No mismatch sample was drawn, since the model is fitted to the nominal transistors. Eyes were drawn at the tt fit only, and the other corners were run only at 5 uApp for the estimate. No transient noise source was used.
