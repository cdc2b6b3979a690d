| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the core alone, 200 ohm source, 85 fF load per side | at least 2.5 | 2.8508 | GHz | ss_hot | 2.8508 | 4.0835 | met |
| Area of the drawn core | no limit | 9624.2 | um2 | the bounding box of dasla_core | 9624.2 | 9624.2 | measured (stretch) |
