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

A 0.35 V drop across a small res_high_po mismatches by about a percent, which reaches the input divided by the stage-1 gain of about three. The remainder is the threshold mismatch of the TIA gain devices (120/0.15) and of the stage-1 pair (80/0.35). Growing either adds input capacitance to the gain node. With its 10 samples at each of the four corners (sign-off run of commit 9923d7b) the offset is 3.39 mV to 3.82 mV 1 sigma, worst at ss_hot, and the row `offset_sigma` stays on the pending list. The binding row `eye_low` holds at every sample and corner, with at least 0.875 UI.
