# Post-amplifier tail headroom

## Failure

In the channel at ss_cold, `benches/dcop.sp` read −13 mV of VDS − VDSAT on the stage-1 tail and −79 mV on the stage-2 tail, with the stage-1 current down to 0.53 mA of 0.8 mA. The eye still opened (0.96 UI at ss_cold, no mismatch), but the stage ran on a tail in triode. The block's own testbench, with ideal references and a 0.62 V input, had shown 70 mV and −12 mV.

## Cause

The plan expected the TIA output near 0.6 V at ss_cold. With the first-cut nfet_01v8 gain device it was 0.73 V. The pFET pair needs about 0.76 V of VSG at ss_cold, so the tail node sits near 1.41 V on a 1.62 V supply and keeps about 0.2 V of VSD. An L = 0.5 um PMOS mirror at that VSD delivers only 72% of its reference current at ss_cold, because of DIBL in moderate inversion (measured on a 1:1 mirror with `signoff sim`). The stage-1 output level, set by a plain resistor load, also could not suit both the stage-1 pair and the stage-2 tail over the resistor and threshold corners.

## Attempts

| Attempt | Change | Stage-1 tail at ss_cold (mV) | Stage-2 tail at ss_cold (mV) |
|---|---|---|---|
| 1 | first cut: resistor loads, tails at 5 and 6.25 uA/um, L 0.5 | −13 | −79 |
| 2 | `vbp` reference at 1.25 uA/um (L 0.5), stage-2 tail on a new 1.56 uA/um reference `vbt` | 81 | −39 |
| 3 | gain device to nfet_01v8_lvt (TIA output 0.66 V at ss_cold), tails and references at L 1 | 57 | 94 |
| 4 | stage-1 load as a resistor over a diode-connected nfet_01v8_lvt, so the stage-2 input level tracks its VGS | 53 | 108 |

The fourth attempt keeps the stage-2 tail between 93 mV and 141 mV at every corner and the stage-1 pair at the edge of saturation at ss_hot (−4 mV). The stage-1 tail holds 174 mV at ss_hot and 378 mV at tt. Figures are from `benches/dcop.sp` at design commit 407ca47.

## Still open

The stage-1 tail at ss_cold is held by arithmetic, not sizing: 1.62 V less 0.66 V of input level and 0.76 V of pair VSG leaves 0.2 V for a tail whose VDSAT is near 0.15 V. Reaching 150 mV needs a lower TIA output level (a lower-threshold or wider gain device, at the cost of input capacitance), or an input level shift, which changes the structure and goes back through the design review. The rows `tail1_headroom` and `tail2_headroom` stay on the pending list. The channel rows, including `eye_low` with mismatch at ss_cold, are met.

## Gain and bandwidth

The diode load lowers the stage-1 gain, so the post-amplifier gives 15.4 dB to 20.4 dB against its 20 dB budget, and 1.91 GHz to 3.20 GHz against 2 GHz (`benches/postamp.sp`, same commit). The TIA carries the channel's gain and bandwidth, so these stay listed rather than traded against headroom.
