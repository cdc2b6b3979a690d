| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 36.968 | dB | ff_hot vdd=1.71 vicm=1.3 | 36.968 | 47.71 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 1.913 | GHz | ss_hot vdd=1.71 vicm=1.1 | 1.913 | 3.1376 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | tt vdd=1.71 vicm=1.3 | 1e-05 | 2e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | tt vdd=1.71 vicm=1.3 | 1e-05 | 2e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 306.45 | mV | ff_cold vdd=1.71 vinpp=0.01 | 306.45 | 493.11 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.695 | ps | ss_cold vinpp=0.01 | 0.201 | 0.695 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Input-referred offset before trim, sigma of 20 draws | no limit | 4.1199 | mV | tt, sigma of 20 samples | 3.9909 | 4.2772 | measured on the schematic (stretch) |
| Input-referred offset after calibration, every draw | at most 1.5 | 0.5285 | mV | ff_hot sample 6 | 0.00033612 | 0.5285 | met on the schematic |
| Final trim code, never an end code | at least 1, at most 62 | 48 |  | ff_cold sample 9 | 16 | 48 | met on the schematic |
| Calibration done after enable | at most 2 | 1.3904 | us | ss_cold sample 1 | 1.3904 | 1.3904 | met on the schematic |
| Supply power, idle data path, typical | at most 30 | 26.188 | mW | tt | 26.188 | 26.188 | met on the schematic |
| Output noise to 2 GHz over midband gain, estimated from .noise | at most 400 | 113.84 | uV | tt | 113.84 | 113.84 | met on the schematic (stretch) |
| Model -3 dB bandwidth against the transistors, magnitude of the error | at most 10 | 2.1236 | % | ff_hot | 1.8697 | 2.1236 | met on the schematic |
| Model eye opening at 10 mVpp, 2^15-1 pattern | at least 0.7 | 0.96507 | UI | tt | 0.96507 | 0.96507 | met on the schematic (stretch) |
| Self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the calibration logic, stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 27.035 | ns | tt | 27.035 | 27.035 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.164 | ns | tt | 0.164 | 0.164 | met |
| Output step of the calibration unit at code 32, in LSB, sign included | at least 0.4, at most 0.6 | 0.49916 | LSB | ss_hot | 0.49916 | 0.49982 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 306.45 | mV | ff_cold vdd=1.71 vinpp=0.01 | 306.45 | 493.11 | missed on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 288.48 | mV | ff_cold vdd=1.71 vinpp=0.01 | 288.48 | 454.03 | missed on the schematic |
| Small-signal gain of the fitted model, from the block benches | at least 32 | 36.985 | dB | ff_hot | 36.985 | 46.623 | met on the schematic |
