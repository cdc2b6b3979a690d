| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Routing violations of the calibration logic, stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 27.035 | ns | tt | 27.035 | 27.035 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.164 | ns | tt | 0.164 | 0.164 | met |
