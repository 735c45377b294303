# Dynamic range with the loop on

The `range` bench (`python3 -m clevo.rangebench`, deck template `benches/range.sp`) decides PRBS7 with `dcoc_en` high and nothing on `ref_in`, so the slicing level is whatever the offset-cancellation loop sets. Each case sends 0 to its amplitude (an ideal extinction ratio) at its range's rate: 10 uApp, 50 uApp and 2 mApp in the high range at 622.08 Mb/s and in the low range at 1.25 Gb/s. The source holds the pattern mean for 3 ns, then sends 24 lead-in bits and one decided period of 127 bits. `clevo.decide` samples at the circular mean of the crossing phases plus half a UI and counts errors against the pattern at the best latency. An output that never crosses zero errs on every bit of the other value.

The loop's time constant is milliseconds, so a transistor transient of a few hundred nanoseconds must start from the loop's settled state.

- At 10 and 50 uApp the TIA is linear, and the operating point with the photocurrent at the pattern mean is that state. The transient's operating point is taken with the source at the mean, because the pattern starts 3 ns in.
- At 2 mApp the compressed levels do not average to the level at the mean current. The integrator's start is searched instead. Two operating points give the ends of the search: the integrator voltage at no light, and its voltage with 3 mA of steady light, where the loop winds up to its clamp. Each search run sets the integrator by `.ic` (the circuit unchanged) and takes the mean of `outp − outn` over the decided period. Regula falsi with the Illinois step brackets the zero mean in at most 8 runs. When the mean has one sign at both ends, no null exists inside the clamp and the clamp is returned. The decided run then starts from the state found, with the loop free.

The 2 mApp cases also print the post-amplifier's input level (the mean of `tia_out` and `ref_out` over the period) and the first tail's VDS − VDSAT, mean and least over the period (W1, D4). They get a row with gain control.

The `overload` bench runs the high-range 2 mApp case through the same search and measures the eye of its decided run with `clevo.eye` (2 ps largest step), so the specification's stretch row `overload_eye` and the project row `overload_eye_loop` are judged on a waveform whose slicing level the loop sets. The `range_mismatch` bench runs the low-range 10 uApp case alone at 10 fixed-seed samples at ff_cold (row `range_offset`).

## First runs

`signoff sim signoff/clevo.toml range --corner tt --samples 0` on the first cut of `clevo_dcoc` (uncommitted tree after commit 2a5438d, extracted front end) decided every case with no error, with 257 mV of margin in each linear case. Neither 2 mApp search found a null: the mean stayed at +63 mV (high range) and +60 mV (low range) with the integrator at its lowest voltage, so the bench returned the clamp, and both cases still decided every bit right. At that state the post-amplifier's inputs sat near 0.31 V and 0.32 V and the first tail's headroom averaged 77 mV and 85 mV but fell to −37 mV and −21 mV during the runs of ones, the region that W1 describes. The run took 4 minutes on one core (14 simulations).

## The link through a range change

A case that sends 50 uApp at 622 Mb/s in the high range, steps `range_hi` 1.7 ns into a whole lead-in period at 1.25 Gb/s and then decides a low-range period was tried on the same first cut at tt. The high-range period decided with no error, and the low-range period had 60 errors in 127 bits, the output sitting at −0.18 V on average. The loop stores its correction as a current, and the first cut's injection also switches its degeneration with the range, so the step of `range_hi` moves the replica's current while the integrator holds its voltage. Re-acquiring takes the fast mode's fixed time after a range change, tens of microseconds at the least, far beyond a transistor transient. The case was dropped from the bench. The range change with the loop on is recorded on the behavioural model's acquisition runs (D5), and the `link` bench, which decides the specification's function rows, keeps the loop off with `ref_in` at the pattern mean.
