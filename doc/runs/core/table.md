| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the core alone, 200 ohm source, 85 fF load per side | at least 2.5 | 2.8341 | GHz | ss_hot | 2.8341 | 4.2747 | met |
| Area of the drawn core | no limit | 7005.1 | um2 | the bounding box of dasla_core | 7005.1 | 7005.1 | measured (stretch) |
