| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model OIP3 against the transistors' two-tone OIP3, -20 dBm available per tone, absolute difference | at most 1 | 0.25 | dB | tt | 0.25 | 0.25 | met on the schematic |
| Output third-order intercept of the transistors, two tones at 2.445 and 2.455 GHz, -20 dBm available each | at least 12 | 11.5 | dBm | ss_hot | 11.5 | 14 | stretch, missed |
