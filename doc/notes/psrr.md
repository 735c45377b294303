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

## With the limiting amplifier

`signoff sim signoff/clevo.toml psrr --corner tt,ss_hot,ss_cold,ff_cold --samples 0` on the circuits of commit 7740ec1, with the restructured post-amplifier and the limiting amplifier, gives the figures below in dB. The small-signal gain after the TIA is now 50 dB to 65 dB, so every row misses by 35 dB or more. The rejection at the TIA outputs, from the `tia` column of the same runs, shows that the front end, not the new blocks, sets the figure.

| Corner | High 10 MHz | High 300 MHz | High worst | Low 10 MHz | Low 300 MHz | Low worst | TIA outputs, high 10 MHz / 300 MHz | TIA outputs, low 10 MHz / 300 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | −22.3 | −39.0 | −43.8 | −22.0 | −23.7 | −39.5 | 31.8 / 15.0 | 32.1 / 30.3 |
| ss_hot | −25.4 | −42.0 | −46.6 | −23.9 | −29.5 | −44.6 | 30.0 / 13.4 | 31.6 / 25.9 |
| ss_cold | −35.8 | −49.2 | −55.6 | −34.0 | −35.4 | −54.2 | 28.1 / 14.7 | 29.9 / 28.5 |
| ff_cold | −18.2 | −34.9 | −38.8 | −18.4 | −15.6 | −33.4 | 33.7 / 16.9 | 33.6 / 36.2 |

At 10 MHz the TIA outputs now reject the ripple by 28 dB to 34 dB, against the 20 dB a decade rise from 58.5 dB at 1 MHz that the first post-amplifier left. That loss was not traced. A likely path is the follower bypass: the replica output reaches its follower's 4 pF bypass capacitor through the 5 kOhm filter resistor, so ripple on the shifted node couples back onto the replica side more than onto the low-impedance signal side. Rows met at the outputs need 20 dB more than the post-amplifier and limiting amplifier gain at the TIA outputs, that is 70 dB or more, which a pseudo-differential front end cannot give without a supply-tracking replica path. The rows stay on the pending list.
