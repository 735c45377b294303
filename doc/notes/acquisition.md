# Acquisition of the offset-cancellation loop

A millisecond of the channel with the loop is too long for a transistor transient, so the loop's acquisition is recorded on the fitted behavioural model (`doc/notes/model.md`), which carries the loop's integrator, reset, clamp and fast mode, both TIAs' dc transfers and an offset. The records run at the largest and the smallest loop gain among the fits of the four sign-off corners: the high range at ss_cold (closed-loop corner 56.9 kHz on the transistors) and the low range at ss_hot (2.57 kHz).

## Running

`make acquisition` runs the `model` bench at ss_cold and ss_hot and then

    python3 -m clevo.acquisition --offset-mv 11 --out build/records/acquisition \
      --set largest=ss_cold:high:build/records/acquisition/model_ss_cold/spec/model/ss_cold \
      --set smallest=ss_hot:low:build/records/acquisition/model_ss_hot/spec/model/ss_hot

It stays outside `make test`. Each set runs six cases through `benches/model_acquisition.sp`, two ngspice processes at a time, each on one thread. It exits non-zero when a case is not acquired or its run fails.

## Cases

`ref_in` is open in every case. The photocurrent is PRBS7 at the range's rate (622.08 Mb/s high, 1.25 Gb/s low), written by `clevo.prbs --behavioural --repeat` as one period that a B source repeats, and scaled by a schedule of the peak-to-peak current. At the operating point the photocurrent is the pattern's mean. `offset` is 11 mV at `tia_out − ref_out` in every case. That is the worst of 100 samples estimated in design review D5, taken until the `dcoc_offset` bench gives the worst sample's figure.

| Case | Start | Event | Pattern |
|---|---|---|---|
| `powerup` | `vdd` at 0, so the loop is in reset | `vdd` ramps to the corner's supply over 1 us from 100 ns, with `dcoc_en` high | 10 uApp |
| `enable` | `dcoc_en` low, so the loop is in reset | `dcoc_en` rises at 2 us | 10 uApp |
| `range_2m` | the other range, loop balanced at the pattern mean | range change at 50 us | 2 mApp |
| `range_10u` | as `range_2m` | range change at 50 us | 10 uApp |
| `step_up` | loop balanced at the mean of 50 uApp (25 uA) | the pattern steps to 2 mApp (mean 1 mA) at 50 us | 50 uApp, then 2 mApp |
| `step_down` | loop balanced at the mean of 2 mApp (1 mA) | the pattern steps to 10 uApp (mean 5 uA) at 50 us | 2 mApp, then 10 uApp |

The largest set changes range from low to high and the smallest from high to low, so that each ends in its own range. The range changes and steps start from the loop's balance at the operating point, where the mean output error is zero, and the pattern then runs for 50 us before the event. That balance is not the duty null of a 2 mApp pattern, which the fold-back moves away from the mean.

## Judgement

The record runs 1 ms past the event with a fixed maximum step of UI/8 and a print grid of UI/4, coarser than the eyes' UI/160 and UI/64. It is cut into windows of four pattern periods (508 bits) from the event. In each window `clevo.decide` finds the eye's centre from the output's crossings and decides every bit against the pattern with its latency searched. The TIA difference `tia_out − ref_out` (the model's nodes `filtered` and `peak`, with the offset) is sampled at the same instants, and the threshold's place in the eye there is the share of the way from the highest sample of a one to the lowest sample of a zero at which the difference is zero. A window is acquired when every bit is right and that place lies between 0.25 and 0.75. The acquisition time is the start of the first window from which every later window of the record is acquired. The settling to the null is the start of the first window from which the mean of `outp − outn` over every later window stays within 5% of the limited level. `tests/test_acquisition.py` checks both times on synthetic records whose threshold drifts into the eye from either side, and that a record too short, a truncated raw file and a missing one fail.

## Results

`make acquisition` at commit 3f06f00 (the model bench at ss_cold and ss_hot on the final `clevo_dcoc`, then `clevo.acquisition` with the judge that samples the TIA difference at its own crossing centre) took 41 minutes of wall time with two ngspice processes, beside a CI run. The model's fast mode has the block's slew factor of 50 and its timer of 188 us. The loop's corner in these fits is 45.7 kHz (transistors) and 41.2 kHz (model) at ss_cold in the high range, and 4.6 kHz and 4.4 kHz at ss_hot in the low range.

| Set | Case | Acquired within 1 ms | Acquisition (us) | Errors in the last window of 508 bits | Threshold's place in the last window |
|---|---|---|---|---|---|
| largest (ss_cold, high) | `powerup` | no | none | 0 | 0.838 |
| | `enable` | no | none | 0 | 0.838 |
| | `range_2m` | no | none | 256 | −0.069 |
| | `range_10u` | yes | 157.6 | 0 | 0.666 |
| | `step_up` | no | none | 63 | none |
| | `step_down` | no | none | 508 | none |
| smallest (ss_hot, low) | `powerup` | no | none | 0 | 0.856 |
| | `enable` | no | none | 0 | 0.856 |
| | `range_2m` | no | none | 0 | 0.001 |
| | `range_10u` | no | none | 508 | none |
| | `step_up` | no | none | 128 | none |
| | `step_down` | no | none | 508 | none |

Only the range change at 10 uApp at the largest loop gain is acquired within 1 ms by the definition above. No case settles to the null (the mean of `outp − outn` within 5% of the limited level) within the record. After power-up and `dcoc_en` rising every bit of the last window decides right in both sets, but with the 11 mV offset the threshold sits at 0.84 to 0.86 of the eye, outside its central half, 1 ms after the event. At the smallest loop gain the range change at 10 uApp leaves every bit wrong. The steps of the mean and the range change at 2 mApp stay wrong, because the model's loop, like the transistors', settles at a 2 mApp duty null that does not decide (see `doc/notes/range.md`), and its tracking slew of a few nA/us, even 50 times faster, moves the injected current by only about 0.1 to 0.3 mA in 1 ms. The acquisition budget of 1 ms is therefore not met; it is listed in `signoff/pending`. The mends are gain control in the TIAs for the 2 mApp cases and a faster acquisition near balance, since the fast mode's rate there is about 19.5 times the tracking rate (`doc/notes/dcoc.md`).

An earlier run (commit c142932, fits of the first cut of the loop, the plan's fast mode of 20 us, and a judge that sampled the TIA difference at the output's eye centre, which lags it) gave places outside 0 to 1 beside every bit right, so its acquisition times were not kept.
