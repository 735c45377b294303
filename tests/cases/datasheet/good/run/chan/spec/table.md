| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance | at least 60 | 60.25 | dBohm | ff_cold | 60.25 | 62 | met on the schematic |
| Bandwidth, stretch | at least 900 | 850 | MHz | ss_hot | 850 | 1200 | missed on the schematic (stretch) |
| Input noise at 85 C | at most 200 | 120.5 | nA | ff_cold temp=85 | 101 | 120.5 | met on the schematic |
| Eye, every mismatch sample | at least 0.7 | 0.81 | UI | ss_hot sample 2 | 0.81 | 0.93 | met on the schematic |
| Model against transistors | at most 10 |  | % |  |  |  | not measured |
| Headroom of the input device | at least 150 | 140.2 | mV | ss_cold | 140.2 | 140.2 | missed on the schematic |
| Amplifier gain | at least 20 | 21.5 | dB | ss_hot | 21.5 | 24 | met on the schematic |
