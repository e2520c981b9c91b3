| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power | at most 600 | 264 | uW | tt | 264 | 264 | met on the schematic |
| dr | at least 66 |  | dB |  |  |  | not measured |
