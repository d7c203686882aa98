| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| integrated rms jitter | at most 1500 | 675.37 | fs | slow | 384.2 | 675.37 | met on the schematic |
| phase margin | at least 55 | 62.568 | deg | fast temp=-40 | 62.568 | 67.699 | met on the schematic |
| supply ripple jitter | at most 8 | 9.0868 | ps | slow | 3.6284 | 9.0868 | missed on the schematic |
| router violations | at most 0 |  |  |  |  |  | not measured |
