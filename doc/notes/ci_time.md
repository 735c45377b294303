# CI time

`.ci/run` must finish within 25 minutes and 180 CPU-minutes (user plus system) on 8 cores, so that a machine with 2 cores stays inside CI's 120-minute limit. The clean-clone run of commit d2754c6 took 39 min 57 s and 287 CPU-minutes. Most of it was six benches (eye 79, range 47, `dcoc_offset` 45, `dcop` 42, `overload` 27.5 and model 26 CPU-minutes). No corner, mismatch sample or row was dropped to cut it. The changes below each keep the figure that their rows read.

## Offsets in one deck

The offset with the loop off (`offset_sigma`) and the residual offset with the loop on (`dcoc_offset`) each take 100 mismatch samples at four corners, and each sample is a run of its own. `dcop` now prints both from one run, so the loop-on operating points follow the loop-off ones on the same draw.

The loop-off offset was found by an 18-step bisection of the signal photocurrent for a zero `outp − outn`, because a step saturates the limiting amplifier. With the loop closed at the 25 µA mean, the loop finds that null itself, and the TIA difference there is the post-amplifier's input offset. The loop's own offset moves it by its residual over the channel gain, a few microvolts. The deck now reads the null from the loop-on operating point, which removed 18 of the run's 27 operating points. Four schematic samples at tt gave the same offsets either way within 4 µV (−1.673, 0.980, 6.762 and 8.082 mV by bisection against −1.675, 0.983, 6.765 and 8.079 mV at the loop's null), and the same residual offsets.

`signoff sim signoff/clevo.toml dcop --corner tt --samples 4 --schematic -j 1` took 60 CPU-seconds for its ten runs with the bisection and 41 without it. Each loop-on operating point takes about 0.7 s, and the loop-off ones about 0.09 s.

## Eye

The `eye` deck simulated two periods of PRBS7 and measured the second, at a 2 ps largest step. It now sends 24 lead-in bits, the end of the period, ahead of the measured period (the generator's `--lead-in`), and runs at a 6 ps largest step. The eye script interpolates its crossings, so the step does not set the resolution. On the schematic at tt, 2 ps and 4 ps over two periods both gave 0.9858 UI and 513.57 mV, and the lead-in at 4 ps gave 0.9864 UI and 513.22 mV, in 21 CPU-seconds against 61. At ss_hot over the ten samples of `eye_low` (schematic), the lead-in at 4 ps gave 0.8835 to 0.9625 UI against 0.8831 to 0.9619 UI for two periods at 2 ps, every sample within 0.0006 UI of its old figure. With the extracted front end at tt (drawing of commit 5f1144c), the lead-in gave 0.9791 UI and 513.27 mV at 4 ps and at 6 ps, and 0.9790 UI and 513.26 mV at 8 ps, in 43, 33 and 28 CPU-seconds.

## Link

The `link` deck sent two periods at 622 Mb/s and two at 1.25 Gb/s and decided the second of each. It now sends 24 lead-in bits and one decided period at 622 Mb/s, then a settling period and a decided period at 1.25 Gb/s, with `range_hi` falling 1.7 ns into the 1.25 Gb/s part as before. At tt with the extracted front end it decided both periods with no error at 256.31 mV of margin against 256.35 mV before, in 129 CPU-seconds against 163.

## Dynamic range

Each 2 mApp case ran twice (high range in `range` and again in `overload`), and every 2 mApp case searched for its settled state over eight runs. `range` now holds 10, 50 and 500 µApp (500 µApp at an ideal and a 9 dB extinction ratio) and `overload` holds 2 mApp, each case once. Every case starts from the operating point with the photocurrent at the pattern mean and prints the mean of `outp − outn` over the decided period. Only where that mean exceeds the residual-offset budget of 4.6 mV does the bench search the held current between P0 and P1, from the half that the first run's sign picks, and it stops at the first run within 4.6 mV or after seven runs.

Decided runs take an 8 ps largest step (5 ps before) and searches 10 ps. At tt with the extracted front end the eight `range` cases decided with no error at margins within 0.01 mV of the 5 ps runs (255.52 to 256.95 mV), in 422 CPU-seconds. The low-range 500 uApp case started at −6.87 mV and was searched to a held current of 187.5 uA (0.05 mV) in both. Where a search brackets no null within its quarter of the amplitude, the case is decided from the end with the smaller mean and prints `_null = 0`; at ff_cold the low-range 2 mApp case at 9 dB starts at 5.26 mV, and the held current a quarter of the amplitude above the mean passes the loop's clamp, where the output stays at one level, so it is decided from the start (0 errors, 217.6 mV of margin).

## Transfer

`transfer` sweeps both TIAs in both ranges at nine means with the control frozen. signoff runs ngspice with `set ngbehavior=hsa`, under which every point of a `dc` sweep repeats gmin stepping, so the bench traces each transfer with a slow transient ramp instead (`doc/notes/gain_control.md`), 98 CPU-seconds a run against about 11 minutes for `dc` sweeps. The model bench's ramps do the same, about 60 CPU-seconds a corner.

## The CI run of commit 46dbd65

`.ci/run` on a clean clone beside `../shared` with an empty HOME took 42 min 16 s and 272 CPU-minutes (16167 s user and 157 s system by `time`), so the aim is missed. Adding up the time between the first and last file of each run folder gives, in CPU-minutes: `dcop` 114, `range` 27, `eye` 26, `dcoc_null` 23, `overload` 16, `link` 10, `transfer` 9, `range_mismatch` 8.5, `limamp` 5, `model` 4.4 and under 4 for each other bench, with the faults taking 371 s of wall time. `dcop` runs 500 times (100 samples at four corners and at ff, 85 C, 1.62 V) at about 13.6 s each with eight runs at once, of which the four operating points with the loop closed take most. Under the `set ngbehavior=hsa` of signoff's ngspice start-up each of them does dynamic gmin stepping. `dcoc_null` sweeps the net injected current against `vint` with `dc`, which repeats gmin stepping at every point, about 5.5 minutes a corner. Both are the next things to cut: a ramp in `dcoc_null` as in `transfer`, and a faster loop-closed operating point in `dcop`.
