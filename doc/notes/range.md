# Dynamic range with the loop on

The `range` bench (`python3 -m clevo.rangebench`, deck template `benches/range.sp`) decides PRBS7 with `dcoc_en` high and nothing on `ref_in`, so the slicing level is whatever the offset-cancellation loop sets. It holds 10 uApp, 50 uApp and 500 uApp at an ideal extinction ratio and 500 uApp at 9 dB, in the high range at 622.08 Mb/s and in the low range at 1.25 Gb/s. The `overload` bench runs the same code on 2 mApp at an ideal extinction ratio and at 9 dB (0.29 mA to 2.29 mA) in both ranges, and measures the eye of the high-range ideal case. The source holds the pattern mean for 3 ns, then sends 24 lead-in bits and one decided period of 127 bits. `clevo.decide` samples at the circular mean of the crossing phases plus half a UI and counts errors against the pattern at the best latency. An output that never crosses zero errs on every bit of the other value.

The loop's time constant is milliseconds, so a transistor transient of a few hundred nanoseconds must start from the loop's settled state. Every case starts from the operating point with the photocurrent held at the pattern mean, where the loop injects that current and the gain control follows it, and prints the mean of `outp − outn` over the decided period (`_start_mean_mv`). Where its magnitude exceeds the residual-offset budget of 4.6 mV, the held current is searched by bisection for a zero mean within a quarter of the amplitude of the mean, on the side that the first run's sign picks, and the case is decided again from the state found (`_searched`, `_hold_ua`, `_null`). A held current beyond that can pass the loop's clamp, where the loop no longer follows it. Each 2 mApp case also prints the post-amplifier's input level and the first tail's VDS − VDSAT, mean and least over the period (W1).

The sections below keep the records of the loop before gain control, whose 2 mApp cases searched the held current from no light upwards.

## Results

`signoff sim signoff/clevo.toml range --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4` on the circuits of commit 5841e3b (extracted front end, schematic post-amplifier, limiting amplifier, buffer, bias and loop) decided every 10 and 50 uApp case with no error, with 218 mV (ff_cold) to 291 mV (ss_hot) of margin. Every 2 mApp case found a null of the mean and still decided bits wrong:

| Corner | High range: held current, errors of 127, margin | Low range: held current, errors of 127, margin | Post-amplifier input, high / low | First tail, mean and least, high | First tail, mean and least, low |
|---|---|---|---|---|---|
| tt | 175 uA, 11, 39 mV | 450 uA, 10, 32 mV | 0.284 / 0.288 V | 65 / −58 mV | 66 / −51 mV |
| ss_hot | 150 uA, 37, 70 mV | 375 uA, 51, 123 mV | 0.280 / 0.274 V | 17 / −83 mV | 10 / −81 mV |
| ss_cold | 181 uA, 16, 250 mV | 425 uA, 13, 48 mV | 0.266 / 0.264 V | 210 / 30 mV | 207 / 38 mV |
| ff_cold | 213 uA, 16, 169 mV | 538 uA, 8, 152 mV | 0.281 / 0.293 V | 128 / −18 mV | 137 / −5 mV |

The held currents lie inside the loop's range at every corner, so the loop reaches these states. The errors come from the front end. Above about 0.5 mA the signal TIA folds back, so the output of a one dips in the middle of a long run of ones, and at the duty null the threshold sits near the ones' level, where those dips cross it (design review D4, and the overload eye under the datasheet's curves). Gain control in both TIAs, which keeps the DC transfer monotonic to 2.3 mA, is the mend. The first tail leaves saturation during the runs of ones at tt, ss_hot and ff_cold (W1). The 2 mApp rows stay in `signoff/pending` with these figures. The `overload` bench, the high-range case with its eye measured, gave the same decisions, and the eye script rejected each waveform because its crossings do not follow the data (96 crossings in 127 UI against 64 transitions).

Earlier runs on the first versions of the loop, with the search ending at 3 mA of held current (see below), decided the 2 mApp cases right at tt and ss_cold from a state past the null, where the threshold lay below the ones' dips. That state is not where the loop settles.

`signoff sim signoff/clevo.toml range_mismatch --corner ff_cold -j 2` (10 samples of the low-range 10 uApp case, circuits of commit 01291ed, before the fast mode's own pair) decided every sample with no error and 201 mV or more of margin.

## The integrator set by .ic

The first search set the integrator by `.ic` on its node. At ss_hot the transient then stopped within the first picosecond with ngspice's "timestep too small" (at 0.099 V and at 0.3 V, with gear integration, a 1 ps first step, a larger gmin or looser tolerances alike), while the same deck without `.ic` ran. Holding a photocurrent through the operating point sets the same state with no forced node, and ran at every corner tried. The circuit is unchanged either way.

## The search past the fold

The first search ran the held current up to 3 mA, taking that end for the clamp. At ss_hot both 2 mApp cases then returned that end with the mean at +98 mV and +110 mV and decided 32 bits wrong. A sweep of a fixed replica current with the loop off (high range, ss_hot) put the duty null between 0.13 mA (+93 mV) and 0.16 mA (−167 mV), well inside the loop's range. At 3 mA the signal TIA is past its fold, its output back up near 0.26 V, and the loop matches that level with a replica current below the null, so the end of the search was a balance and not the clamp. The search now stops short of the fold.

## The link through a range change

A case that sends 50 uApp at 622 Mb/s in the high range, steps `range_hi` 1.7 ns into a whole lead-in period at 1.25 Gb/s and then decides a low-range period was tried on the same first cut at tt. The high-range period decided with no error, and the low-range period had 60 errors in 127 bits, the output sitting at −0.18 V on average. The loop stores its correction as a current, and the first cut's injection also switches its degeneration with the range, so the step of `range_hi` moves the replica's current while the integrator holds its voltage. Re-acquiring takes the fast mode's fixed time after a range change, tens of microseconds at the least, far beyond a transistor transient. The case was dropped from the bench. The range change with the loop on is recorded on the behavioural model's acquisition runs (D5), and the `link` bench, which decides the specification's function rows, keeps the loop off with `ref_in` at the pattern mean.
