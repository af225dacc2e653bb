| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohm | at least 15 | 8.8317 | dBm | ss_hot | 8.8317 | 16.049 | missed on the schematic |
| Enable to output envelope within 1 dB of final, search included (model) | at most 150 | 91.5 | ns | ff_cold | 88.1 | 91.5 | met |
| Second harmonic at the 50 ohm output | at most -30 | -65.222 | dBc | ss_hot | -67.567 | -65.222 | met on the schematic (stretch) |
| Balun-match loss at the carrier, drain power against load power | at most 1.3 | 1.3727 | dB | ss_hot | 0.98137 | 1.3727 | missed |
| Area of the drawn core, reported and not bound | no limit | 87946 | um2 | the bounding box of pa_core | 87946 | 87946 | measured (stretch) |
