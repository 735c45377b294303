# PRBS15 records of the behavioural model

The fitted behavioural model (`model/clevo.va`, card `clevo_fit.lib` from the `model` bench) is driven with one whole period of PRBS15, 32767 bits, after a lead-in, with the offset-cancellation loop on and `ref_in` open. Its eyes are drawn for the three cases of the specification at the tt fit. With the transistors' `.noise` results from the same bench, the model's inner eye gives an estimate of each range's sensitivity at the four sign-off corners.

## Running

| Target | Commands | Output |
|---|---|---|
| `make eyes-model` | `signoff sim signoff/clevo.toml model --corner tt --out build/records/eyes/model`, then `python3 -m clevo.modeleye eyes --loop --fit tt=build/records/eyes/model/spec/model/tt --out build/records/eyes --plots doc` | three PNGs in `doc/`, runs in `build/records/eyes/` |
| `make sensitivity` | `signoff sim signoff/clevo.toml model --corner C --out build/records/sensitivity/model_C` for tt, ss_hot, ss_cold and ff_cold in turn, then `python3 -m clevo.modeleye sensitivity --loop` with the four fits | printed figures, runs in `build/records/sensitivity/` |

Both targets run `make gds` and `make model` first and stay outside `make test`. The eyes below were made with the loop on, as the next section states. The sensitivity estimates further below are the first phase's, from `make sensitivity` at commit fffaaf8 with the loop off and `ref_in` at the pattern mean, whose model and fit are those of the sign-off run of commit 51c8fb0. They were not rerun with the loop on. The fits are made on the extracted front end with the post-amplifier, buffer and bias as schematic. `clevo.modeleye` runs two ngspice processes at a time, each on one thread.

| Run | Wall time |
|---|---|
| `make eyes-model` (model bench at tt, three eyes, loop off, commit 67a53ab) | 139 s |
| Three eyes with the loop on, one job, on a shared machine (commit c142932) | 262 s |
| `make sensitivity` (model bench at four corners, ten model runs, loop off, commit fffaaf8) | 394 s |
| Step-size check (three eyes at half the step, commit 30f3c6f) | 178 s |

The `model` bench met both of its rows at every corner in the first phase's runs, with bandwidth errors of 0.07% to 1.47% (the largest in the high range at ff_cold). Its rows and figures now are in `doc/notes/model.md`.

## Model eye deck

`benches/model_eye.sp` is filled by `clevo.modeleye` in the way `benches/model_check.sp` is filled by the model bench. The pattern drives `in` directly, since the model holds the 600 fF photodiode and the 1 nH bond wire. With `--loop`, `dcoc_en` is at vdd and `ref_in` is open, and without it `dcoc_en` is at 0 and `ref_in` carries the pattern mean (half the peak-to-peak current). The pattern reaches `in` through a gate that opens over the first picosecond, so the operating point sees the pattern mean and the loop starts balanced there. `range_hi` is taken to vdd or to 0 through 10k, and each output carries 100 fF. The supply is the corner's, read from `signoff/clevo.limits.toml`.

Each run writes its own pattern into its folder under `build/` with `python3 -m clevo.prbs --order 15 --periods 1 --lead-in 256 --behavioural`. The lead-in is the last 256 bits of the period, so the measured period starts with the history of a repeated pattern. It lasts 205 ns at 1.25 Gb/s and 411 ns at 622.08 Mb/s, against slowest time constants of 2.9 ns to 4.9 ns in the eight fits of commit fffaaf8. As a check, the output over the second half of the lead-in is compared with the same bits at the end of the period. They differ by at most 0.89 mV in the 2 mApp eye, 0.08 mV in the other eyes and 0.016 mV in the sensitivity runs.

The output is stored on a print grid of UI/64 (`.options interp`), and the maximum time step is fixed at UI/160, which is 5.0 ps at 1.25 Gb/s and 10.0 ps at 622.08 Mb/s.

The pattern is a B source, `i=pwl(time, ...)`, rather than the I source of the PRBS7 benches. ngspice searches an I source's PWL corners from the first one at every time step, so the run time grows with the square of the pattern's length. A scratch run of the low-range eye with the I source took 8 min 7 s. Over the first 2 us the two forms gave outputs within 27 uV of each other, on an output of up to 162 mV, and took 17.1 s and 6.6 s. These scratch runs were made before the B source was added to `clevo.prbs`. The B source looks its corners up by bisection, and a whole run now takes about a minute. `clevo.prbs` also writes the corner times of a long pattern with enough digits for 0.1 ps. The committed PRBS7 patterns are unchanged.

## Eyes at the tt fit

The eyes are from `python3 -m clevo.modeleye eyes --loop --fit tt=DIR --out DIR --plots doc --jobs 1`, with the tt fit of the `model` bench run `signoff sim signoff/clevo.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` at commit 4cbc586, on the tree committed as c142932. That is the steps of `make eyes-model` with the fit taken from the four-corner run. The loop is on and `ref_in` is open. The horizontal eye is taken by `clevo.eye` over all 32767 UI, as one UI less the peak-to-peak spread of the zero-crossing phases. The inner eye is the lowest sample of a 1 less the highest sample of a 0, taken at 64 phases a UI with the latency searched from 0 to 32 bits (`clevo.sensitivity.inner_eye`). The best phase is counted from the start of the bit at the input.

| Range | Rate | Amplitude | Horizontal eye | Inner eye at the best phase | Best phase | Settling over the lead-in | Plot |
|---|---|---|---|---|---|---|---|
| low | 1.25 Gb/s | 50 uApp | 0.9924 UI | 514.9 mV | 1.359 UI | 0.39 mV | `doc/eye_model_low_1g25_50u_tt.png` |
| high | 622.08 Mb/s | 50 uApp | 0.9942 UI | 514.9 mV | 1.219 UI | 0.47 mV | `doc/eye_model_high_622m_50u_tt.png` |
| high | 622.08 Mb/s | 2 mApp | 0.8267 UI | 0 mV | none | 94.1 mV | `doc/eye_model_high_622m_2m_tt.png` |

Each plot folds the whole period, with no trace left out, at 8 by 5 in and 100 dpi.

![Low range, 1.25 Gb/s, 50 uApp](../eye_model_low_1g25_50u_tt.png)

![High range, 622.08 Mb/s, 50 uApp](../eye_model_high_622m_50u_tt.png)

![High range, 622.08 Mb/s, 2 mApp](../eye_model_high_622m_2m_tt.png)

At 50 uApp the output is limited (about ±257 mV), so the inner eye is the limited swing, and the loop holds the threshold at the pattern mean. At 2 mApp the model now carries both TIAs' fold-back. The loop starts balanced at the 1 mA mean, where the signal TIA sits on its floor, and the replica current stops at the high range's clamp of 221 uA, so both levels of the pattern sit on one side of the threshold. The output stays low except for a pulse where each edge of the photocurrent crosses the fold, so the pattern is not decided, as the transistors with `ref_in` at 1 mA decide every bit as a zero (stretch row `overload_function`, design review O1). The first-phase model, with a tanh on the TIA difference, had drawn this eye wide open (0.983 UI). The 2 mApp eye is a record of the model's overload, and the width printed for it is the spread of those pulses' crossings, not an eye. The settling over the lead-in, the largest difference between the second half of the lead-in and the same bits at the end of the period, shows that the loop is still moving at 2 mApp.

## Step-size check

The step was checked once, on the first-cut fit of commit 30f3c6f. The three eyes were run once more with the maximum step halved to UI/320, by `python3 -m clevo.modeleye eyes --fit tt=build/records/eyes/model/spec/model/tt --out build/records/eyes_half --max-steps 320`.

| Eye | Horizontal eye, UI/160 | Horizontal eye, UI/320 | Change | Inner eye change |
|---|---|---|---|---|
| low, 1.25 Gb/s, 50 uApp | 0.97581 UI | 0.97582 UI | 1.1e-5 UI | −0.004 mV |
| high, 622.08 Mb/s, 50 uApp | 0.98058 UI | 0.98059 UI | 6.4e-6 UI | +0.07 mV |
| high, 622.08 Mb/s, 2 mApp | 0.98229 UI | 0.98236 UI | 7.3e-5 UI | 0.000 mV |

Every change is far below 0.01 UI, so UI/160 is kept.

## Sensitivity estimate

ngspice's devices make no noise in a transient, so the model's eye is noiseless and the noise is taken from the transistors' `.noise` run. The `model` bench runs `.noise` at `outp − outn` for each range (`noise_channel_RANGE.txt`), so the output density holds the front end, post-amplifier and buffer. Its rms is

σ² = ∫ onoise(f)² df over 100 kHz to 20 GHz,

where the sweep runs to 30 GHz. The model is run at 5 uApp, where its limiters are within 0.1% of linear, at the range's own rate (622.08 Mb/s high, 1.25 Gb/s low). Its inner eye height h at the best phase gives the estimate I = 5 uApp · 2Qσ / h with Q = 7.03, a bit-error ratio of 1e-12. The simple figure beside it is 2Q times σ referred to the input through the transistors' channel gain at 1 MHz, which leaves out the eye's loss to intersymbol interference.

| Corner | Range | σ at the output | σ referred to the input | Inner eye at 5 uApp | Sensitivity estimate | 2Q times σ at the input |
|---|---|---|---|---|---|---|
| tt | high | 3.586 mV | 230.7 nA | 65.67 mV | 3.84 uApp | 3.24 uApp |
| ss_hot | high | 3.637 mV | 224.4 nA | 72.89 mV | 3.51 uApp | 3.16 uApp |
| ss_cold | high | 5.369 mV | 183.0 nA | 132.0 mV | 2.86 uApp | 2.57 uApp |
| ff_cold | high | 2.976 mV | 226.5 nA | 55.65 mV | 3.76 uApp | 3.19 uApp |
| tt | low | 3.008 mV | 476.0 nA | 27.48 mV | 7.69 uApp | 6.69 uApp |
| ss_hot | low | 3.257 mV | 442.3 nA | 32.94 mV | 6.95 uApp | 6.22 uApp |
| ss_cold | low | 4.090 mV | 336.7 nA | 55.66 mV | 5.17 uApp | 4.73 uApp |
| ff_cold | low | 2.446 mV | 486.1 nA | 21.18 mV | 8.12 uApp | 6.84 uApp |

The largest estimate of the high range is 3.84 uApp at tt, and that of the low range is 8.12 uApp at ff_cold. At ss_cold the post-amplifier's gain rises more than the noise, which gives the smallest estimates.

The scaling was confirmed at tt by one model run per range at the estimated amplitude. At 3.839 uApp the high range's inner eye is 50.44 mV, a Q of 7.032, and at 7.694 uApp the low range's is 42.28 mV, a Q of 7.029.

The σ referred to the input is larger than the `noise` row's figure (88.8 nA at tt in the high range) because its band runs to 20 GHz and holds the post-amplifier's and buffer's noise, while the row takes 1 MHz to 500 MHz at the TIA outputs.

A first version of this estimate, at commit 30f3c6f, took the TIA's input-referred density through the channel transfer up to 10 GHz, without the post-amplifier's and buffer's noise. It gave 3.50 uApp (high, tt) and 6.88 uApp (low, ff_cold) on the first-cut fit, 9% and 15% below the figures above.

## What these figures are and are not

Every sensitivity figure above is an estimate. It takes the noise at the decision point as Gaussian with the same σ on both levels, with the slicer at the middle of the inner eye. The noise is that of the nominal transistors at `outp − outn`, so a decision circuit's own noise and the offset of a mismatch sample are not in it.

The following were not run. No transistor transient of PRBS15 was made, so the eyes are the model's alone and are not compared with the transistors beyond the PRBS7 figure above. No mismatch sample was drawn, since the model is fitted to the nominal transistors. Eyes were drawn at the tt fit only, and the other corners were run only at 5 uApp for the estimate. No transient noise source was used.
