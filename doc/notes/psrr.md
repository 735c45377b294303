# Supply rejection

`benches/psrr.sp` puts an AC ripple on `vdd` of the top-level `clevo`, with the photocurrent at the 25 uA mean of a 50 uApp pattern, the offset-cancellation loop on and `ref_in` open as in use, 100 fF on each output and the range pin taken from the rippled supply through 10k in the high range. In each range it makes two AC runs on the same grid, one from the supply and one from the photocurrent, and divides the ripple at `outp − outn` by the channel's transimpedance at the same frequency. The result is the photocurrent that would give the same output, in uA per volt of ripple. The rows ask for 100 uA/V or less at 10 MHz, at 300 MHz and at the worst from 1 MHz to 1 GHz, in both ranges and at every corner. At that figure 10 mVpp of ripple looks like 1 uApp of light, a tenth of the 10 uApp sensitivity.

The bench also prints the rejection at the TIA outputs (`tia_psrr_*_db`, the supply over `tia_out − ref_out`) and writes two files into each run's folder. `psrr_high.txt` and `psrr_low.txt` hold the referred ripple, the channel's transimpedance, the TIA-output rejection and the ripple on `tia_out`. `trace_high.txt` and `trace_low.txt` hold the ripple referred to the photocurrent at the TIA outputs, the shifted nodes, the post-amplifier outputs, the limiting-amplifier outputs and `outp − outn`, and the ripple on `tia_out`, `ref_out`, the unfiltered replica output `ref_raw` and the post-amplifier's shifted nodes `shiftp` (reference side) and `shiftn` (signal side), in dB against the supply.

## Why the figure changed

The first rows took the ratio of the supply ripple to `outp − outn` in dB and asked for 20 dB. That ratio counts the 43 dB to 65 dB of gain after the TIA against the channel, although the same gain acts on the signal, so every row missed by 35 dB or more. In limiting, a small-signal ratio at the outputs has no meaning either. The decision sees the ripple as an error against the photocurrent, so the rows refer it to the input. Those first runs are kept in the design review (W2).

## Results

The figures below are from `signoff sim signoff/clevo.toml psrr --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` at commit 5149f96, with the extracted front end and the schematic post-amplifier, limiting amplifier, buffer and bias. The run at commit 97d092e, which added the shifted nodes to the trace files, gave the same figures. The circuits are those of commit 48b34c4. The rows at 10 MHz and 300 MHz are met with a margin of 1.4 or more, and both worst rows miss at every corner, worst at 1 GHz, the top of the band.

| Corner | High 10 MHz (uA/V) | High 300 MHz (uA/V) | High worst (uA/V) | Low 10 MHz (uA/V) | Low 300 MHz (uA/V) | Low worst (uA/V) | TIA outputs, high 10 / 300 MHz (dB) | TIA outputs, low 10 / 300 MHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 8.9 | 67.2 | 141.9 at 1 GHz | 22.7 | 29.2 | 178.2 at 1 GHz | 31.8 / 15.0 | 32.1 / 30.3 |
| ss_hot | 9.5 | 68.2 | 189.6 at 1 GHz | 20.1 | 39.1 | 224.6 at 1 GHz | 30.0 / 13.4 | 31.6 / 25.9 |
| ss_cold | 12.3 | 60.3 | 160.7 at 1 GHz | 24.1 | 28.9 | 215.8 at 1 GHz | 28.1 / 14.7 | 29.9 / 28.5 |
| ff_cold | 8.4 | 64.5 | 115.7 at 1 GHz | 22.9 | 17.8 | 145.4 at 1 GHz | 33.7 / 16.9 | 33.6 / 36.2 |

## Cause

The trace files show the same referred ripple at every stage's output, within a relative 1e-9 at every corner and frequency. The post-amplifier, limiting amplifier and buffer therefore add no ripple of their own, and the whole figure is set by `tia_out − ref_out`.

The ripple on `tia_out` rises from 20 dB to 24 dB below the supply at 1 MHz to 7 dB to 16 dB below it at 1 GHz over the corners and ranges. It follows the TIA's output impedance, which a probe deck outside the project's benches found at 54 Ohm to 60 Ohm below 100 MHz and 140 Ohm to 280 Ohm at 1 GHz at tt (38 Ohm to 454 Ohm over the corners), so the load and bleed source inject a ripple current of roughly 1.2 to 1.5 mA/V at every frequency (estimated from those figures at tt). The replica carries the same ripple at `ref_raw`, but the filter's 5 kOhm and 580 fF take it off `ref_out` above 55 MHz. What remains on `ref_out` above 100 MHz is nearly flat, 21 dB to 26 dB below the supply. It comes through the reference follower's 4 pF bypass from `shiftp`, which carries 20.7 dB below the supply at 1 GHz (high range, tt). `ref_out` sits 1.1 dB below `shiftp` at 1 GHz at every corner and in both ranges, as the divider of 4 pF against 580 fF gives. On that node the only device tied to `vdd` is the follower's current source (`xsourcep`), whose drain junction faces its `vdd` well and whose gate overlap faces `vbp`, which is bypassed to `vdd`. It is the likely source, though the shares of its junction and its overlap were not separated. On the signal side `shiftn` follows `tia_out` within 0.1 dB at 1 GHz, since `tia_out` is the stronger driver. At 1 GHz, high range, tt, `tia_out` carries −7.9 dB, `ref_out` −21.8 dB and `ref_raw` −10.1 dB.

A probe deck at tt, outside the project's benches, fed the reference follower from the unfiltered replica output on a schematic copy of the front end. The referred ripple in the high range fell to 1.07 uA/V at its worst, so the replica filter alone makes the miss.

## Attempts

Both were run as probe decks on a schematic copy of the front end, high and low range at tt and ss_hot, and neither was kept.

| Change | Worst high, tt / ss_hot (uA/V) | Worst low, tt / ss_hot (uA/V) | Note |
|---|---|---|---|
| none (probe's own baseline) | 135.2 / 154.5 | 153.7 / 198.2 | the probe's front end is not extracted, so it reads lower than the bench |
| reference follower fed through an ideal unity buffer from `ref_out` | 157.6 / 180.2 | 169.8 / 220.6 | 10 MHz falls from 8.4 to 4.6 uA/V (high, tt), 100 MHz to 1 GHz rise |
| 100 fF to 450 fF from `ref_out` to `vdd` | 68.7 at 200 fF / 64.1 at 300 fF | 153.7 at 0 fF / 175.5 at 100 fF | the best value differs by range and corner, and the low range misses with every value |

The first is the mend that the review proposed (W3), to stop the bypass from loading the filter node. The buffer is an upper bound for it, because it adds no ripple of its own. It helps at 10 MHz, as the review found, but it also takes away the ripple that the bypass puts on `ref_out`, and above the filter's corner that ripple is the only supply ripple left on the reference, where it partly cancels that of `tia_out`. The difference then grows from 100 MHz up. The second makes the filter carry part of the supply. It brings the high range's worst figure below 100 uA/V at tt and ss_hot, but in the low range, where `tia_out` carries less ripple (12.6 dB below the supply at 1 GHz at tt against 7.9 dB), no value meets the row, so at least the capacitor would have to switch with the range.

## What is left

The fix lies in the front end. Two changes could meet the worst rows. The first is a TIA whose load and bleed source inject less ripple at high frequency, for example from a filtered supply for both TIAs, and it has not been tried. The second is a replica filter whose capacitor is split between `vss` and `vdd`, switched with the range, in the ratio of the TIA output's ripple near 1 GHz in each range. It was built with the interleaved front end and meets the high range only (below). The rows at 10 MHz and 300 MHz are met.

## With the loop on

Since the offset-cancellation loop joined the channel the bench runs with `dcoc_en` high, its enable taken from the rippled supply, and `ref_in` open. At tt the injection's own ripple into the replica input makes the 10 MHz figures about 4 uA/V worse than with the loop off (12.8 against 8.2 uA/V high, 25.8 against 21.8 uA/V low, `signoff sim` at tt on the tree after commit 06b4efd), and leaves the figures at 300 MHz and 1 GHz as they were. The sign-off run in the CI run of commit 5841e3b gave, in uA/V:

| Corner | High 10 MHz | High 300 MHz | High worst | Low 10 MHz | Low 300 MHz | Low worst |
|---|---|---|---|---|---|---|
| tt | 14.6 | 70.1 | 164.5 | 30.8 | 30.4 | 187.0 |
| ss_hot | 12.0 | 70.1 | 210.3 | 23.8 | 39.8 | 235.4 |
| ss_cold | 17.1 | 61.6 | 180.8 | 31.3 | 30.1 | 224.5 |
| ff_cold | 18.1 | 68.7 | 135.4 | 36.5 | 21.5 | 152.3 |

The rows at 10 MHz and 300 MHz are met at every corner, and both worst rows miss at every corner, as with the loop off.


## Split filter capacitor

The filter capacitor is now split into a part on `vss` (`xcfilt`, 13.75 um square) and a part whose bottom plate `fsup` is switched by two devices in the range decode (`xcsupply`, 10 um square, about 200 fF). In the high range `xsupp` holds `fsup` on `vdd`, so above the filter's corner `ref_out` carries a share of the supply ripple near that of `tia_out`. In the low range `xsupn` holds it on `vss`, and the filter is as before. The total area, and so the corner, is unchanged.

Probe runs of `psrr --schematic` at the four corners on copies of commit d621741 with a fixed part on `vdd` gave the worst high-range figure below 100 uA/V at all four corners with a 10 um square (69.3 to 79.8 uA/V) and not with an 11.5 um square (112.3 uA/V at ff_cold). The same fixed part made the low range worse (259.7 uA/V at tt against 162.3 uA/V), which is why the part is switched.

The rows with the extracted front end, `signoff sim signoff/clevo.toml psrr --corner tt,ss_hot,ss_cold,ff_cold -j 2` at commit c83ba27, in uA/V, loop on:

| Corner | High 10 MHz | High 300 MHz | High worst | Low 10 MHz | Low 300 MHz | Low worst |
|---|---|---|---|---|---|---|
| tt | 37.5 | 68.7 | 70.0 at 178 MHz | 30.7 | 30.3 | 170.8 at 1 GHz |
| ss_hot | 38.7 | 63.4 | 66.1 at 708 MHz | 23.7 | 40.0 | 229.2 at 1 GHz |
| ss_cold | 43.0 | 70.9 | 77.6 at 891 MHz | 31.4 | 29.2 | 221.4 at 1 GHz |
| ff_cold | 37.3 | 77.3 | 79.0 at 188 MHz | 36.3 | 19.6 | 138.2 at 1 GHz |

The high range now meets every row at every corner. Its 10 MHz figure rose from 14.5 uA/V to 37.5 uA/V at tt (`signoff sim signoff/clevo.toml psrr --corner tt` at commit d621741 against c83ba27), because the supply part also couples ripple onto `ref_out` below the filter's corner, where `tia_out` and `ref_raw` already agree.

The low range still misses at 1 GHz. A probe deck at tt (schematic copy with the switched part) printed the ripple at 1 GHz in the low range as 0.223 V/V at +55 deg against the supply on `tia_out`, 0.070 V/V at +9 deg on `ref_out` and 0.101 V/V at −112 deg on the unfiltered replica output `ref_raw`. The signal TIA's ripple there is neither in phase with the supply nor shared by the replica, so no share of the filter capacitor on the supply cancels it (the best in-phase share would take the difference from 0.182 to 0.172 V/V). The low range's mend lies in the TIA's own supply injection near 1 GHz.
