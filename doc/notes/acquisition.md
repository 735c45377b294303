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

The records below are from `python3 -m clevo.acquisition --offset-mv 11 --out DIR --set largest=ss_cold:high:DIR --set smallest=ss_hot:low:DIR`, with the ss_cold and ss_hot fits of the `model` bench run `signoff sim signoff/clevo.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` at commit 4cbc586, on the tree committed as c142932. The run took about 21 minutes with two ngspice processes on a shared machine. The model's fast mode has the plan's factor of 50 and a fixed time of 20 us, since `clevo_dcoc` has none yet.

In that run the threshold's place was taken at the output's eye centre, which lags the TIA difference by the post-amplifier's, limiting amplifier's and buffer's delay. Several records end with every bit right and a place outside 0 to 1, which cannot both hold at one instant, so the place and the acquisition times that depend on it are not trustworthy. `clevo.acquisition` now samples the TIA difference at its own crossing centre, but that version was not run. The bit errors below do not depend on the place.

| Set | Case | Acquisition (us) | Errors in the last window of 508 bits | Place in the last window, as run |
|---|---|---|---|---|
| largest (ss_cold, high) | `powerup` | none | 0 | 0.941 |
| | `enable` | none | 0 | 0.934 |
| | `range_2m` | 0.82 | 0 | 0.381 |
| | `range_10u` | none | 0 | 0.932 |
| | `step_up` | none | 54 | 3.548 |
| | `step_down` | none | 0 | 0.017 |
| smallest (ss_hot, low) | `powerup` | none | 0 | 1.159 |
| | `enable` | none | 0 | 1.168 |
| | `range_2m` | 0.41 | 0 | 0.582 |
| | `range_10u` | none | 0 | −0.290 |
| | `step_up` | none | 128 | 1.662 |
| | `step_down` | none | 508 | none |

No case reached the null within the record by the 5% measure. What the bit errors show without the place:

- After power-up, `dcoc_en` rising and a range change at 10 uApp with the 11 mV offset, every bit of the last window decides right in both sets.
- The range change at 2 mApp leaves every bit right from the first window in both sets, because the signal is far larger than the shift of the threshold.
- The step from 25 uA to 1 mA of mean still leaves 54 errors (largest) and 128 errors (smallest) in the last window, 1 ms after the step. The tracking slew is 5.4 nA/us at the ss_cold fit and 2.5 nA/us at the ss_hot fit, so with the fast mode's factor of 50 the injected current moves by at most about 270 uA and 130 uA in 1 ms, and the high-range clamp at ss_cold (110 uA) sits below the 2 mApp duty null of 154 uA to 187 uA that design review D4 gives for tt.
- The step from 1 mA to 5 uA of mean at the ss_hot fit leaves every bit of the last window wrong, 1 ms after the step. The loop has to bring the injected current down from the clamp to about 5 uA, and the output shows no transitions meanwhile.

These records were made with the first cut of `clevo_dcoc`, whose clamp and missing fast mode the loop's own work is still changing, so they say what the model does with those parameters and not what the finished loop will do.
