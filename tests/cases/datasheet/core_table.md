| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohm of the drawn core at bank code 8 on both sides, with its spirals, balun-match and bias cell, 0 dBm drive | at least 15 | 13.494 | dBm | tt | 13.494 | 13.494 | missed |
