| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 35.834 | dB | ff_hot vdd=1.71 vicm=1.3 | 35.834 | 48.034 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 1.8962 | GHz | ss_hot vdd=1.71 vicm=1.1 | 1.8962 | 3.0865 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | ss_cold vdd=1.71 vicm=1.1 | 1e-05 | 2e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | ss_cold vdd=1.71 vicm=1.3 | 1e-05 | 2e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 449.03 | mV | ss_hot vdd=1.89 vinpp=0.5 | 352.72 | 449.03 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.506 | ps | ss_cold vinpp=0.01 | 0.153 | 0.506 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Input-referred offset before trim, sigma of 20 draws | no limit | 3.2763 | mV | tt, sigma of 20 samples | 3.1157 | 3.445 | measured on the schematic (stretch) |
| Input-referred offset after calibration, every draw | at most 1.5 | 0.44486 | mV | ff_hot sample 1 | 0.0033206 | 0.44486 | met on the schematic |
| Final trim code, never an end code | at least 1, at most 62 | 15 |  | ss_hot sample 9 | 15 | 42 | met on the schematic |
| Calibration done after enable | at most 2 | 1.3904 | us | ss_cold sample 5 | 1.3904 | 1.3904 | met on the schematic |
| Supply power, idle data path, typical | at most 30 | 27.722 | mW | tt | 27.722 | 27.722 | met on the schematic |
| Output noise to 2 GHz over midband gain, estimated from .noise | at most 400 | 114.08 | uV | tt | 114.08 | 114.08 | met on the schematic (stretch) |
| Model -3 dB bandwidth against the transistors, magnitude of the error | at most 10 | 2.1207 | % | ff_hot | 1.8123 | 2.1207 | met on the schematic |
| Model eye opening at 10 mVpp, 2^15-1 pattern | at least 0.7 | 0.96457 | UI | tt | 0.96457 | 0.96457 | met on the schematic (stretch) |
| Self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the calibration logic, stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 27.035 | ns | tt | 27.035 | 27.035 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.164 | ns | tt | 0.164 | 0.164 | met |
| Output step of the calibration unit at code 32, in LSB, sign included | at least 0.4, at most 0.6 | 0.49916 | LSB | ss_hot | 0.49916 | 0.49981 | met on the schematic |
| Input-referred trim step, change from one end of the temperature range to the other | at least -3.5, at most 3.5 | 1.319 | % | ss_cold | -1.194 | 1.319 | met on the schematic |
| Phase margin of the trim DAC's gm-replica loop | at least 60 | 75.727 | deg | ss_cold vdd=1.89 | 75.727 | 86.884 | met on the schematic |
| Input-referred offset after calibration, read again at the other end of the temperature range | at most 1 | 1.3935 | mV | ff_hot sample 2 | 0.0043627 | 1.3935 | missed on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp with 1.0 mV of DC offset at the pins | at most 60 | 36.148 | ps | ss_hot vinpp=0.01 vos_pins=0.001 | 24.384 | 36.148 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 449.03 | mV | ss_hot vdd=1.89 vinpp=0.5 | 352.72 | 449.03 | met on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 352.33 | mV | ff_hot vdd=1.71 vinpp=0.01 | 352.33 | 403.59 | met on the schematic |
| Least Vds - Vdsat over the current sources and cascodes that must be saturated | at least 50 | 65.808 | mV | ss_hot vdd=1.71 vicm=1.1 | 65.808 | 140.84 | met on the schematic |
| Settled differential output of the fully switched driver, DC, every draw | at least 320, at most 480 | 329.2 | mV | ss_cold vdd=1.71 sample 5 | 329.2 | 418.54 | met on the schematic |
| Least Vds over Vdsat of the driver and replica tails and cascodes, fully switched | at least 50 | 78.734 | mV | ss_cold vdd=1.71 vicm=1.1 | 78.734 | 167.31 | met on the schematic |
| Effective capacitance of each side of x1, the input stage output | no limit | 188.12 | fF | ss_hot vdd=1.71 vicm=1.1 | 188.12 | 188.12 | measured on the schematic (stretch) |
| Effective capacitance of each side of mid, between the Cherry-Hooper stages | no limit | 88.426 | fF | ss_hot vdd=1.71 vicm=1.1 | 88.426 | 88.426 | measured on the schematic (stretch) |
| Effective capacitance of each side of x3, the core output | no limit | 81.708 | fF | ss_hot vdd=1.71 vicm=1.1 | 81.708 | 81.708 | measured on the schematic (stretch) |
| Effective capacitance of each side of the driver output, the CDR load included | no limit | 204.02 | fF | ss_hot vdd=1.71 vicm=1.1 | 204.02 | 204.02 | measured on the schematic (stretch) |
| Phase margin of the swing replica loop | at least 60 | 68.259 | deg | ff_cold vdd=1.89 | 68.259 | 73.41 | met on the schematic |
| Edge overshoot of the limited output, swing over settled amplitude less one | at most 12 | 13.133 | % | ss_hot vdd=1.71 vinpp=0.5 | 0.109 | 13.133 | missed on the schematic (stretch) |
| Small-signal gain of the fitted model, from the block benches | at least 32 | 35.857 | dB | ff_hot | 35.857 | 46.709 | met on the schematic |
