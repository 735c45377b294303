# clevo_limamp, first cut

## Design

`clevo_limamp` is four resistively loaded differential stages between the post-amplifier and the buffer. Each stage is an nfet_01v8_lvt pair with an nfet_01v8 tail mirrored from `vbn` and res_high_po loads to vdd. Stages 1 to 3 run at 0.25 mA into 2.35 kOhm loads. Their 0.29 V drop sets the common mode near vdd - 0.3 V and gives about 10 dB per stage at tt. Stage 4 is the limiter. It runs at 0.3 mA into 944 Ohm loads, so it swings about 0.29 V per side when fully switched, and a shared 506 Ohm resistor from vdd takes the rest of the drop so that its output common mode equals that of the other stages. Stage 4 adds about 4 dB. The block has 33.7 dB at tt and draws 1.04 mA.

Each stage carries two MIM capacitors of about 3.1 fF, from each gate to the drain that moves in phase with it. They cancel the pair's 2 fF of gate-drain overlap and a little more, so the Miller load that each stage puts on the one before it shrinks. Without them the block reaches only 1.56 GHz at ss_hot, with them 2.43 GHz, at the same gain and current. Larger capacitors peak (see below).

The drains are named for their phase against `inp - inn`. The device gated by the positive side drives the negative drain, so four inverting stages put `outp - outn` in phase with the input (`gain_phase_deg` is 0 within 0.06 degrees).

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | input | post-amplifier outputs, common mode checked from vdd - 0.47 V to vdd - 0.15 V |
| `outp`, `outn` | output | limited outputs into the buffer, common mode near vdd - 0.3 V |
| `vbn` | input | NMOS mirror gate from the bias tree (w 8 l 0.5 diode at 50 uA, 6.25 uA/um) |
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |

| Device | Type | W / L (um) | nf | Reason |
|---|---|---|---|---|
| `xt1` to `xt3` | nfet_01v8 | 40 / 0.5 | 10 | 0.25 mA at the reference density, 4 um fingers as in the reference diode |
| `xt4` | nfet_01v8 | 48 / 0.5 | 12 | 0.3 mA, so the limiter's loads stay low enough for the buffer's 22 fF |
| `xm1a` to `xm4b` | nfet_01v8_lvt | 7 / 0.15 | 2 | 18 uA/um in stages 1 to 3, high ft for the gain that the 0.29 V drop allows; stage 4 copies them so stage 3 sees the load of the others |
| `xr1a` to `xr3b` | res_high_po | 1 / 6.2 | | 2.35 kOhm, 0.29 V drop, gain and common mode |
| `xr4a`, `xr4b` | res_high_po | 2 / 4.69 | | 944 Ohm, the limited swing |
| `xr4c` | res_high_po | 4 / 5.08 | | 506 Ohm, the remaining 0.15 V of common-mode drop |
| `xc1a` to `xc4b` | cap_mim_m3_1 | 1.1 / 1.1 | | about 3.1 fF at typical and 4.1 fF at the high cap corner, against about 2 fF of Cgd |

Each internal node and each output carries an estimated wire load (4 fF and 6 fF). The drain junctions take the inner diffusion strips with 0.29 um per strip, so the outputs carry the smaller junction.

## Sizing

A stage's gain is its pair's gm/ID times the drop across one load, and its bandwidth falls with the load, so the common mode chosen for the chain fixes the gain available from each stage. The drop of 0.29 V puts the common mode in the middle of the post-amplifier's new output window (vdd - 0.35 V to vdd - 0.15 V). The limiter cannot use that drop, because its load times its tail current is the swing, so its loads drop only 0.14 V and it gives 4 dB. The gain target was set by the smallest input. At ff_cold a +-1 mV input behind a 20 dB post-amplifier must reach 400 mVpp of a 495 mVpp limit, more than 80 % of it, where the limiter still compresses softly. With 32 dB in this block there, +-10 mV at its input gives 436 mVpp.

The neutralizing capacitors were sized on copies of the cell with only their size changed, run with `signoff sim signoff/clevo.toml limamp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` at 35f6e19. Peaking grows quickly above 1.25 um, most at ss_cold, where the stage gain is highest. 1.1 um keeps all four corners flat and holds 0.4 dB or less with about 25 % more capacitance (1.25 um).

| MIM w = l (um) | bw_mhz tt | bw_mhz ss_hot | bw_mhz ss_cold | bw_mhz ff_cold | Largest peaking (dB) |
|---|---|---|---|---|---|
| none | 1945 | 1558 | 1596 | 2555 | 0 |
| 1.0 | 2539 | 2272 | 2627 | 3052 | 0 |
| 1.1 | 2678 | 2427 | 2869 | 3172 | 0 |
| 1.25 | 2920 | 2661 | 3192 | 3386 | 0.36 (ss_cold) |
| 1.5 | 3327 | 2896 | 3397 | 3823 | 4.4 (ss_cold) |
| 1.75 | 3528 | 2881 | 3236 | 4240 | 19.8 (ss_cold) |

The row "none" had the eight capacitors removed.

## Testbench

`benches/limamp.sp` feeds the block from the committed `clevo_postamp`, which is driven from sources at its input common mode (`vcm` = 0.62 V) through 100 Ohm per side, as in `benches/postamp.sp`. The block drives `clevo_buffer` with 100 fF on each buffer output. The bias tree takes an ideal 50 uA. A 0 V source between `postn` and the block input is swept for the offset. A second copy of the block, with its own buffer and loads, is driven directly from ideal sources. The deck runs these passes:

- an operating point, for the supply current of the block alone, the common modes, the stages' drops and the tail and pair headroom;
- an AC sweep from 1 MHz to 100 GHz, for the gain from the block input to the block output, each stage's gain, the peaking and the -3 dB frequency, with the second copy at an input common mode of vdd - 0.35 V, then again at vdd - 0.15 V;
- a bisection of the 0 V source over +-0.4 V, for the input-referred offset (the block input that nulls its output). A DC sweep in 0.2 mV steps gave the same nulls (within 1 uV on three tt samples) but needed gmin stepping at each of its 4000 points and took about two minutes a run, against a few seconds;
- a transient of a 1010 pattern at 1.25 Gb/s (625 MHz square wave, 160 ps edges from 0 to 100 %) with a peak differential input of +-1 mV at the post-amplifier (`inp - inn` = +-1 mV), and the second copy driven with +-10 mV at vdd - 0.25 V, which stands for +-1 mV behind 20 dB of post-amplifier;
- the same transient at +-300 mV.

The swings are the peak-to-peak of `outp - outn` at the buffer outputs from 6.4 ns to 12.8 ns, the last four cycles. The circuit settles within the first cycle, since the deck starts from its operating point. `settled_large_mvpp` takes the levels at the ends of the last low and high bits.

## Results

All figures are from `signoff sim signoff/clevo.toml limamp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` at ae8de3b, with the committed (first-phase) post-amplifier as the source.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `gain_db` | 33.74 | 34.90 | 40.30 | 31.97 |
| `stage1_db`, `stage2_db`, `stage3_db` | 9.90, 9.91, 9.91 | 10.22, 10.25, 10.25 | 11.55, 11.58, 11.58 | 9.38, 9.41, 9.41 |
| `stage4_db` | 4.02 | 4.17 | 5.59 | 3.77 |
| `bw_mhz` | 2678 | 2427 | 2869 | 3172 |
| `peaking_db` | 0 | 0 | 0 | 0 |
| `swing_small_mvpp` (+-1 mV, first-phase post-amplifier) | 427.5 | 466.1 | 610.2 | 356.3 |
| `swing_10mv_mvpp` (+-10 mV at the block input) | 520.6 | 594.3 | 617.9 | 436.3 |
| `swing_large_mvpp` (+-300 mV) | 582.3 | 658.2 | 624.6 | 495.2 |
| `settled_large_mvpp` | 515.3 | 583.9 | 551.4 | 439.1 |
| `block_swing_large_mvpp` (block output) | 683.1 | 783.2 | 735.4 | 579.4 |
| `supply_ma` | 1.043 | 1.020 | 1.011 | 1.062 |
| `in_cm_v` (V), first-phase post-amplifier | 1.387 | 1.153 | 1.202 | 1.621 |
| `out_cm_v` (V) | 1.503 | 1.281 | 1.301 | 1.726 |
| `stage1_drop_v`, `stage3_drop_v`, `out_drop_v` (V) | 0.295, 0.298, 0.297 | 0.332, 0.338, 0.339 | 0.313, 0.317, 0.319 | 0.253, 0.256, 0.254 |
| `tail_headroom_mv` | 494 | 218 | 272 | 779 |
| `pair_headroom_mv` | 635 | 621 | 729 | 647 |

The input common-mode window was checked on the second copy:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `window_low_gain_db` (vdd - 0.35 V) | 33.75 | 34.93 | 40.31 | 31.97 |
| `window_low_bw_mhz` | 2680 | 2430 | 2870 | 3173 |
| `window_high_gain_db` (vdd - 0.15 V) | 33.74 | 34.90 | 40.32 | 31.99 |
| `window_high_bw_mhz` | 2688 | 2437 | 2876 | 3179 |
| `window_low_tail_headroom_mv` | 549 | 319 | 331 | 787 |

The limited swing follows the resistor corner, from 495 mVpp at ff_cold to 658 mVpp at ss_hot, centred at 571 mVpp. The edges overshoot by about 13 % at +-300 mV. Stage 3 swings 1.2 Vpp into the limiter, and the limiter's tail node dips by about 0.15 V as its input crosses over (0.91 V to 0.77 V at tt, read from a copy of the deck that writes the waveforms). While the tail node recovers, the device that turns on carries its charge on top of the tail current and drives its output past the settled level for about 150 ps. Removing stage 4's neutralizing capacitors left the overshoot unchanged.

The stages' common modes agree within 7 mV at every corner, and the output sits 0.25 V to 0.34 V below vdd. The gain and bandwidth are the same within 0.05 dB and 1 % from vdd - 0.47 V (the first-phase post-amplifier at ss_hot) to vdd - 0.15 V, and the first tail keeps 319 mV of headroom at vdd - 0.35 V at ss_hot.

With the first-phase post-amplifier (15.4 dB to 20.4 dB), the +-1 mV swing is 356 mVpp at ff_cold and misses `limamp_swing_small`. With +-10 mV at the block input, which is +-1 mV behind a 20 dB post-amplifier, it is 436 mVpp at ff_cold and 520 mVpp to 618 mVpp elsewhere.

## Mismatch

`signoff sim signoff/clevo.toml limamp --corner tt --samples 10 -j 2` at 57b96f5 gave an input-referred offset (`offset_mv`) of -7.7 mV to 14.1 mV, sigma 6.1 mV. Behind 20 dB of post-amplifier that is 0.6 mV at the TIA output, and the offset-cancellation loop of the second phase is to enclose it. Without that loop, the block's 32 dB to 40 dB puts the post-amplifier's and its own offsets into limiting, so in most samples `gain_db` is measured at a compressed operating point (-38 dB to 29.6 dB over the ten samples). The rows are therefore judged at the corners without mismatch. The supply current spread is 1.004 mA to 1.071 mA.

## Crossings

`signoff sim benches/crossings.toml limamp --corner ff_hot_1v62,ss_low_rc_cold,ss_low_rc_hot,ff_high_rc_cold,ff_high_rc_hot,ff_high_rc_cold_1v62,ff_high_rc_hot_1v62 --samples 0 -j 2` at 57b96f5:

| Crossing | gain_db | bw_mhz | swing_small_mvpp | swing_10mv_mvpp | swing_large_mvpp | tail_headroom_mv |
|---|---|---|---|---|---|---|
| ff_hot_1v62 | 25.55 | 2780 | 103.2 | 291.6 | 492.4 | 434 |
| ss_low_rc_cold | 32.23 | 2761 | 374.8 | 425.6 | 476.3 | 371 |
| ss_low_rc_hot | 26.66 | 2537 | 167.8 | 323.3 | 497.9 | 332 |
| ff_high_rc_cold | 38.95 | 3331 | 596.7 | 623.6 | 648.6 | 665 |
| ff_high_rc_hot | 33.88 | 2764 | 269.5 | 589.3 | 680.3 | 622 |
| ff_high_rc_cold_1v62 | 37.95 | 3178 | 556.3 | 585.1 | 613.0 | 365 |
| ff_high_rc_hot_1v62 | 32.88 | 2657 | 244.9 | 548.4 | 649.2 | 317 |

Gain, bandwidth, large swing and headroom hold at every crossing, and no crossing peaks. Hot with low resistors is the weak case for small inputs, because the loads' drop and the pairs' gm/ID fall together. The block has 25.6 dB at ff_hot_1v62, and +-10 mV at its input gives only 292 mVpp there.

## Failures met

The first row was run with `signoff sim signoff/clevo.toml limamp --corner tt,ss_hot,ss_cold,ff_cold --samples 0` on earlier, uncommitted versions of the cell and of the deck, which printed the same gain, bandwidth and swing figures.

| Case | Cause | Fix |
|---|---|---|
| First cut (stages 1 to 3 at 0.25 mA with 6 um pairs and 1.8 kOhm loads, limiter at 0.4 mA with 10 um pairs, no capacitors): 2010 MHz and 29.2 dB at ss_hot, 26.8 dB at ff_cold | One stage's gain-bandwidth was about 11 GHz at ss_hot, and the wider limiter pair made stage 3 the slowest pole. | Stage 3 was raised to 0.3 mA and the limiter pair narrowed to 8 um, which gave 2370 MHz at ss_hot but only 24.4 dB at ff_cold. The neutralizing capacitors then gave the bandwidth back, the drop was raised from 0.24 V to 0.29 V for the gain, and the currents were set to 0.25 mA in stages 1 to 3 and 0.3 mA in the limiter. |
| 1.5 um neutralizing capacitors peaked 4.4 dB at ss_cold, 1.75 um 19.8 dB | Beyond the pair's Cgd, the capacitors give each stage a negative input conductance near its pole, which grows with the stage gain. | 1.1 um, flat at every corner and crossing. |
| The operating-point lines failed with "RHS invalid" | The deck's `save` list left out the inner nodes and device vectors that the headroom lines read. | They were added to the `save` list. |

## Behind the restructured post-amplifier

In the channel the block sits between the restructured `clevo_postamp` and `clevo_buffer` (`ip/clevo.spice`). `signoff sim signoff/clevo.toml postamp limamp dcop supply --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4` on the circuits of commit 7740ec1 gave, at worst over the four corners, 32.0 dB (ff_cold) and 2432 MHz (ss_hot) for the block, 443 mVpp (ff_cold) at +-1 mV and 496 to 660 mVpp at +-300 mV, and 1.07 mA. The post-amplifier, with this block as its load, gave 21.1 dB and 2560 MHz at worst, and the channel drew 6.38 mA at tt with no light. The low-range eye at tt opens 0.985 UI with 516 mV of inner height (`eye`, same commit). The crossings are in `doc/notes/crossings.md`.

## Not run

The block has not been run in `.noise` on its own. There is no layout, so the wire loads are estimates. Coupling between a stage's input and its in-phase output adds to the neutralizing capacitors, so the peaking margin is to be checked again after extraction.
