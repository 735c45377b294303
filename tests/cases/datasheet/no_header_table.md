| Transimpedance | at least 60 | 60.25 | dBohm | ff_cold | 60.25 | 62 | met on the schematic |
| Amplifier gain | at least 20 | 21.5 | dB | ss_hot | 21.5 | 24 | met on the schematic |
