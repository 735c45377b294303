# Supply rejection

`benches/psrr.sp` puts an AC ripple on `vdd` of the top-level `clevo`, with both inputs at the 25 uA mean of a 50 uApp pattern, 100 fF on each output and the range pin taken from the rippled supply through 10k in the high range. It prints the ratio of the ripple to `outp − outn` from 1 MHz to 1 GHz, in dB, at 10 MHz, at 300 MHz and at its worst over the band. The project's rows ask for 20 dB or more at every corner.

## Failure

The figures below are from `signoff sim signoff/clevo.toml psrr --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` at commit c656f90, with the extracted front end and the schematic post-amplifier, buffer and bias. Only the high range at 10 MHz meets its row.

| Corner | High, 10 MHz (dB) | High, 300 MHz (dB) | High, worst (dB) | Low, 10 MHz (dB) | Low, 300 MHz (dB) | Low, worst (dB) |
|---|---|---|---|---|---|---|
| tt | 24.9 | −0.1 | −1.2 at 531 MHz | 23.5 | 9.2 | 8.5 at 150 MHz |
| ss_hot | 24.0 | −0.1 | −0.7 at 447 MHz | 20.4 | 9.0 | 1.7 at 1 GHz |
| ss_cold | 22.1 | −4.3 | −5.7 at 596 MHz | 16.2 | 7.1 | −3.0 at 1 GHz |
| ff_cold | 27.8 | 1.1 | −0.4 at 596 MHz | 27.5 | 10.3 | 9.8 at 178 MHz |

## Cause

Each TIA output carries −20 dB to −24 dB of the supply ripple at low frequency, through its pFET load and bleed source, and −10 dB to −13 dB near 1 GHz in the high range. The signal and replica TIAs are the same cell and carry the same ripple, but the replica's output passes through the 5 kOhm and 580 fF filter to ground before it reaches the post-amplifier. The difference `tia_out − ref_out` is therefore the TIA's ripple times jωRC/(1 + jωRC). It rises at 20 dB a decade from 1 MHz (58.5 dB of rejection at tt) and holds the whole TIA ripple above the 55 MHz corner (14.5 dB at 300 MHz in the high range at tt). The post-amplifier and buffer add their differential gain of 14.6 dB at tt and 19.3 dB at ss_cold to it, and little ripple of their own, since at 1 MHz the rejection at the outputs is that at the TIA outputs less the high range's DC gain of `benches/dcop.sp`, within 0.1 dB in the high range and 1.3 dB in the low range at every corner. The bench writes the rejection at the outputs (`psrr`), at the TIA outputs (`tia`) and the ripple on `tia_out` (`tia_ripple`) to `psrr_high.txt` and `psrr_low.txt` in each run's folder.

## What is left

No fix has been tried. The ripple could be cut at the TIA loads, or the replica filter could carry the same ripple as the TIA, for example with part of its capacitor to `vdd` in the ratio of the TIA output's supply gain, which holds only as far as that gain stays flat, up to about 50 MHz. A limiting amplifier between the post-amplifier and the buffer adds its small-signal gain to the ripple as to the signal, so these figures fall further until the front end changes.
