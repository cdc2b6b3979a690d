| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 34.81 | dB | ff_hot vdd=1.71 vicm=1.3 | 34.81 | 48.216 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 1.9243 | GHz | ss_hot vdd=1.71 vicm=1.1 | 1.9243 | 3.0082 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | ss_cold vdd=1.71 vicm=1.1 | 1e-05 | 2e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | ss_cold vdd=1.89 vicm=1.1 | 0 | 2e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 345 | mV | ff_hot vdd=1.71 vinpp=0.01 | 345 | 439.45 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.537 | ps | ss_cold vinpp=0.01 | 0.149 | 0.537 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Input-referred offset before trim, sigma of 20 draws | no limit | 2.9786 | mV | tt, sigma of 20 samples | 2.9351 | 3.0849 | measured on the schematic (stretch) |
| Input-referred offset after calibration, every draw | at most 1.5 | 0.51532 | mV | ff_hot sample 15 | 0.0021204 | 0.51532 | met on the schematic |
| Final trim code, never an end code | at least 1, at most 62 | 21 |  | tt sample 9 | 21 | 41 | met on the schematic |
| Calibration done after enable | at most 2 | 1.3904 | us | ss_cold sample 8 | 1.3904 | 1.3904 | met on the schematic |
| Supply power, idle data path, typical | at most 30 | 27.723 | mW | tt | 27.723 | 27.723 | met on the schematic |
| Output noise to 2 GHz over midband gain, estimated from .noise | at most 400 | 113.97 | uV | tt | 113.97 | 113.97 | met on the schematic (stretch) |
| Model -3 dB bandwidth against the transistors, magnitude of the error | at most 10 | 2.3826 | % | ff_hot | 2.06 | 2.3826 | met on the schematic |
| Model eye opening at 10 mVpp, 2^15-1 pattern | at least 0.7 | 0.96478 | UI | tt | 0.96478 | 0.96478 | met on the schematic (stretch) |
| Output step of the calibration unit at code 32, in LSB, sign included | at least 0.4, at most 0.6 | 0.49914 | LSB | ss_hot | 0.49914 | 0.4998 | met on the schematic |
| Input-referred trim step, change from one end of the temperature range to the other | at least -3.5, at most 3.5 | 1.2609 | % | ss_cold | -1.1215 | 1.2609 | met on the schematic |
| Phase margin of the trim DAC's gm-replica loop | at least 60 | 75.725 | deg | ss_cold vdd=1.89 | 75.725 | 86.883 | met on the schematic |
| Input-referred offset after calibration, read again at the other end of the temperature range | at most 1 | 0.6059 | mV | ff_hot sample 2 | 0.0038905 | 0.6059 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp with 1.0 mV of DC offset at the pins | at most 60 | 36.236 | ps | ss_cold vinpp=0.01 vos_pins=0.001 | 25.056 | 36.236 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 345 | mV | ff_hot vdd=1.71 vinpp=0.01 | 345 | 439.45 | met on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 344.78 | mV | ff_hot vdd=1.71 vinpp=0.01 | 344.78 | 403.16 | met on the schematic |
| Least Vds - Vdsat over the current sources and cascodes that must be saturated | at least 50 | 70.639 | mV | ss_cold vdd=1.71 vicm=1.1 | 70.639 | 140.19 | met on the schematic |
| Settled differential output of the fully switched driver, DC, every draw | at least 320, at most 480 | 341.12 | mV | ss_cold vdd=1.71 sample 10 | 341.12 | 414.3 | met on the schematic |
| Least Vds over Vdsat of the driver and replica tails and cascodes, fully switched | at least 50 | 78.734 | mV | ss_cold vdd=1.71 vicm=1.1 | 78.734 | 167.78 | met on the schematic |
| Effective capacitance of each side of x1, the input stage output | no limit | 196.3 | fF | ss_hot vdd=1.71 vicm=1.1 | 196.3 | 196.3 | measured on the schematic (stretch) |
| Effective capacitance of each side of mid, between the Cherry-Hooper stages | no limit | 92.301 | fF | ss_hot vdd=1.71 vicm=1.1 | 92.301 | 92.301 | measured on the schematic (stretch) |
| Effective capacitance of each side of x3, the core output | no limit | 84.169 | fF | ss_hot vdd=1.71 vicm=1.1 | 84.169 | 84.169 | measured on the schematic (stretch) |
| Effective capacitance of each side of the driver output, the CDR load included | no limit | 203.65 | fF | ss_hot vdd=1.71 vicm=1.1 | 203.65 | 203.65 | measured on the schematic (stretch) |
| Phase margin of the swing replica loop | at least 60 | 68.259 | deg | ff_cold vdd=1.89 | 68.259 | 73.41 | met on the schematic |
| Edge overshoot of the limited output, swing over settled amplitude less one | at most 12 | 10.288 | % | ss_hot vdd=1.71 vinpp=0.5 | 0.046 | 10.288 | met on the schematic (stretch) |
| Small-signal gain of the fitted model, from the block benches | at least 32 | 34.827 | dB | ff_hot | 34.827 | 46.892 | met on the schematic |
