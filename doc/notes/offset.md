# Channel offset

## Failure

With the post-amplifier's stage-1 loads at 1.41 x 1.8 um, the channel offset referred to the TIA output was 4.72 mV 1 sigma over 10 fixed-seed samples at tt (`benches/dcop.sp`), against the plan's 3.5 mV budget. The TIA pair contributed 2.34 mV, and the post-amplifier the rest.

## Attempts

| Attempt | Change | Offset, 1 sigma at tt (mV) |
|---|---|---|
| 1 | stage-1 diode loads and stage-2 pair at L 0.3 um, same W/L | 4.48 |
| 2 | stage-1 resistors at four times the area, same value | 3.46 with attempt 1, 3.74 alone |
| 3 | TIA degeneration resistor at four times the area | no change (2.37 mV for the TIA pair) |
| 4 | stage-1 resistors at nine times the area | 3.60 |

Attempt 1 cut the post-amplifier's bandwidth to 0.88 GHz at ss_cold and was taken back. The netlist keeps attempt 4.

## Cause and what is left

A 0.35 V drop across a small res_high_po mismatches by about a percent, which reaches the input divided by the stage-1 gain of about three. The remainder is the threshold mismatch of the TIA gain devices (120/0.15) and of the stage-1 pair (80/0.35). Growing either adds input capacitance to the gain node. With its 10 samples at each of the four corners (sign-off run of commit 9923d7b) the offset was 3.39 mV to 3.82 mV 1 sigma, worst at ss_hot, and the row `offset_sigma` stayed on the pending list. The binding row `eye_low` held at every sample and corner, with at least 0.875 UI.

## Sigma from 100 samples

Ten samples cannot tell the offset from the budget. For a normal offset, the 90% chi-square interval of a sigma from 10 samples runs from 0.73 to 1.64 times the sample's figure, which took the 4.17 mV of the sign-off run of commit 51c8fb0 from 3.0 mV to 6.9 mV. The bench is one operating point per sample, so the row `offset_sigma` now takes 100 samples, and the interval narrows to 0.90 to 1.13 times the figure (99 degrees of freedom).

The figures below are from `signoff sim signoff/clevo.toml dcop --corner tt,ss_hot,ss_cold,ff_cold -j 2` at commit bc16c4c, with the extracted front end and the schematic post-amplifier, buffer and bias. They hold for the post-amplifier of that commit, and a new post-amplifier needs the run again. The run took 103 s of wall time on two cores.

| Corner | Offset, 1 sigma (mV) | 90% interval (mV) | First 10 samples (mV) | TIA output alone (mV) |
|---|---|---|---|---|
| tt | 4.42 | 3.96 to 5.01 | 4.03 | 2.20 |
| ss_hot | 4.68 | 4.20 to 5.31 | 4.17 | 2.29 |
| ss_cold | 4.09 | 3.67 to 4.64 | 3.56 | 2.34 |
| ff_cold | 4.25 | 3.81 to 4.82 | 3.99 | 2.13 |

The first 10 samples are those of the sign-off run and read 6% to 13% below the figure of all 100. Every interval lies above the 3.5 mV budget, so the row is missed at all four corners, not at ss_hot alone. The last column is the sigma of `tia_offset_mv`, the offset between the signal and replica TIA outputs, which leaves the post-amplifier the larger share.

## With the restructured post-amplifier and the limiting amplifier

The channel now has about 50 dB of gain after the TIA, so a 1 uA step of the signal input drives the limiting amplifier into limiting and the step can no longer give the gain. `benches/dcop.sp` therefore finds, by bisection of the signal current, the input at which `outp − outn` is zero, and takes the offset as the TIA difference at equal inputs less the TIA difference at that input. The limiting amplifier's own offset is included, divided by the post-amplifier's gain. A DC sweep of the signal current would give the same crossing, but ngspice needs gmin stepping at every point of it and one run took more than two minutes.

From `signoff sim signoff/clevo.toml dcop --corner tt,ss_hot,ss_cold,ff_cold -j 4` on the circuits and bench of commit 7740ec1 (extracted front end, schematic post-amplifier, limiting amplifier, buffer and bias, 100 samples a corner, 5.1 minutes of wall time on four cores):

| Corner | Offset, 1 sigma (mV) | 90% interval (mV) |
|---|---|---|
| tt | 4.16 | 3.73 to 4.72 |
| ss_hot | 4.27 | 3.83 to 4.84 |
| ss_cold | 4.26 | 3.82 to 4.83 |
| ff_cold | 4.08 | 3.65 to 4.63 |

The row stays missed at every corner. The new first stage trades the old pair's share for the followers' and the wider nMOS pair's, and the total moved by less than its interval. The offset-cancellation loop will enclose the post-amplifier and the limiting amplifier, and its own row holds the residual against the limited swing.
