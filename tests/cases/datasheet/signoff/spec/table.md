| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|Zout\| at 2 MHz | at most 5 | 4.5 | ohm | ss_hot vout=1.2 | 1.7 | 4.5 | met on the schematic |
| psrr_1mhz | at least 26 | 43.1 | dB | ss_hot vout=0.5 | 43.1 | 49.8 | met on the schematic |
| offset | at most 8 | 131.7 | mV | tt, 3sigma of 30 samples | -87.5 | 131.7 | missed on the schematic |
| ipd | at most 1 | 0.0031 | uA | ff_hot | 0.0031 | 0.0031 | met on the schematic |
| model_agreement | at most 15 |  | % |  |  |  | not measured |
