| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors after start-up calibration, PRBS7 at 10 mVpp, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| LOS assert level at the pins, signal falling | at least 3.5, at most 7 | 6.1651 | mV | ss_cold | 4.8245 | 6.1651 | met on the schematic |
| LOS deassert level at the pins, signal rising | at most 9.5 | 7.8929 | mV | ff_cold | 6.9554 | 7.8929 | met on the schematic |
| LOS hysteresis, 20 log of deassert over assert level | at least 2, at most 6 | 1.5967 | dB | ss_cold | 1.5967 | 3.477 | missed on the schematic |
| LOS assert time after a 10 dB step down | at most 1 | 0.14025 | us | ss_cold | 0.065383 | 0.14025 | met on the schematic |
| LOS deassert time after a 10 dB step up | at most 1 | 0.024008 | us | ss_cold | 0.01736 | 0.024008 | met on the schematic |
| LOS assert level at the pins, every draw | at least 3.5, at most 7 |  | mV |  |  |  | not measured |
| LOS deassert level at the pins, every draw | at most 9.5 |  | mV |  |  |  | not measured |
| LOS hysteresis, every draw | at least 2, at most 6 |  | dB |  |  |  | not measured |
| Supply power of the loss-of-signal detector, idle | at most 0.5 | 0.38967 | mW | tt | 0.38967 | 0.38967 | met on the schematic |
| LOS high throughout calibration, 1 if so | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| LOS edges after its first fall following CAL_DONE, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| CAL_DONE to LOS low for good, data arriving 1749.2 ns into the run | no limit | 322.1 | ns | tt | 322.1 | 354.6 | measured on the schematic (stretch) |
| LOS edges through 72 identical bits each way at 10 mVpp, after its first fall | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
