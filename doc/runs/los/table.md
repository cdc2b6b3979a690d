| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors after start-up calibration, PRBS7 at 10 mVpp, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| LOS assert level at the pins, signal falling | at least 3.5, at most 7 | 4.5376 | mV | ss_cold | 4.5376 | 5.6235 | met on the schematic |
| LOS deassert level at the pins, signal rising | at most 9.5 | 8.408 | mV | ff_cold | 6.9554 | 8.408 | met on the schematic |
| LOS hysteresis, 20 log of deassert over assert level | at least 2, at most 6 | 2.9112 | dB | tt | 2.9112 | 3.9844 | met on the schematic |
| LOS assert time after a 10 dB step down | at most 1 | 0.046192 | us | ss_hot | 0.03411 | 0.046192 | met on the schematic |
| LOS deassert time after a 10 dB step up | at most 1 | 0.026082 | us | ss_cold | 0.015835 | 0.026082 | met on the schematic |
| LOS assert level at the pins, every draw | at least 3.5, at most 7 | 8 | mV | ff_hot sample 18 | 3.2389 | 8 | missed on the schematic |
| LOS deassert level at the pins, every draw | at most 9.5 | 10.164 | mV | ff_hot sample 18 | 5.9385 | 10.164 | missed on the schematic |
| LOS hysteresis, every draw | at least 2, at most 6 |  | dB |  |  |  | not measured |
| Supply power of the loss-of-signal detector, idle | at most 0.5 | 0.38892 | mW | tt | 0.38892 | 0.38892 | met on the schematic |
| LOS high throughout calibration, 1 if so | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| LOS edges after its first fall following CAL_DONE, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| CAL_DONE to LOS low for good, data arriving 1749.2 ns into the run | no limit | 322.8 | ns | tt | 322.8 | 334.9 | measured on the schematic (stretch) |
| LOS edges through 72 identical bits each way at 10 mVpp, after its first fall | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
