| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
