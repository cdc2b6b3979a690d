| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 35.096 | dB | ff_hot vdd=1.71 vicm=1.3 | 35.096 | 48.03 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 1.9213 | GHz | ss_hot vdd=1.71 vicm=1.1 | 1.9213 | 3.0103 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | tt vdd=1.71 vicm=1.1 | 0 | 2e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | tt vdd=1.71 vicm=1.3 | 1e-05 | 2e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 363.8 | mV | ff_hot vdd=1.71 vinpp=0.01 | 363.8 | 426.15 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.552 | ps | ss_cold vinpp=0.01 | 0.156 | 0.552 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Input-referred offset before trim, sigma of 20 draws | no limit | 2.6548 | mV | tt, sigma of 20 samples | 2.624 | 2.7303 | measured on the schematic (stretch) |
| Input-referred offset after calibration, every draw | at most 1.5 | 0.41484 | mV | ff_cold sample 10 | 0.0098131 | 0.41484 | met on the schematic |
| Final trim code, never an end code | at least 1, at most 62 | 40 |  | tt sample 18 | 24 | 40 | met on the schematic |
| Calibration done after enable | at most 2 | 1.3904 | us | ss_cold sample 20 | 1.3904 | 1.3904 | met on the schematic |
| Supply power, idle data path, typical | at most 30 | 27.865 | mW | tt | 27.865 | 27.865 | met on the schematic |
| Output noise to 2 GHz over midband gain, estimated from .noise | at most 400 | 113.97 | uV | tt | 113.97 | 113.97 | met on the schematic (stretch) |
| Model -3 dB bandwidth against the transistors, magnitude of the error | at most 10 | 2.3914 | % | ff_hot | 2.0616 | 2.3914 | met on the schematic |
| Model eye opening at 10 mVpp, 2^15-1 pattern | at least 0.7 | 0.96478 | UI | tt | 0.96478 | 0.96478 | met on the schematic (stretch) |
| Output step of the calibration unit at code 32, in LSB, sign included | at least 0.4, at most 0.6 | 0.49914 | LSB | ss_hot | 0.49914 | 0.49979 | met on the schematic |
| Input-referred trim step, change from one end of the temperature range to the other | at least -3.5, at most 3.5 | 2.1237 | % | ff_cold | -1.8337 | 2.1237 | met on the schematic |
| Input-referred trim step, change from 1.71 to 1.89 V | at least -3.5, at most 3.5 | 1.3336 | % | ff_hot | 0.86888 | 1.3336 | met on the schematic |
| Phase margin of the trim DAC's gm-replica loop | at least 60 | 71.276 | deg | ss_cold vdd=1.89 | 71.276 | 79.899 | met on the schematic |
| Input-referred offset after calibration, read again at the other end of the temperature range | at most 1 | 0.57407 | mV | ff_cold sample 19 | 0.0046284 | 0.57407 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp with 1.0 mV of DC offset at the pins | at most 60 | 36.31 | ps | ss_cold vinpp=0.01 vos_pins=0.001 | 25.094 | 36.31 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 363.8 | mV | ff_hot vdd=1.71 vinpp=0.01 | 363.8 | 426.15 | met on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 363.47 | mV | ff_hot vdd=1.71 vinpp=0.01 | 363.47 | 390.16 | met on the schematic |
| Least Vds - Vdsat over the current sources and cascodes that must be saturated | at least 50 | 62.214 | mV | ss_cold vdd=1.71 vicm=1.1 | 62.214 | 135.04 | met on the schematic |
| Settled differential output of the fully switched driver, DC, every draw | at least 320, at most 480 | 362.79 | mV | ff_cold vdd=1.71 sample 17 | 362.79 | 419.73 | met on the schematic |
| Least Vds over Vdsat of the driver and replica tails and cascodes, fully switched | at least 50 | 83.052 | mV | ss_cold vdd=1.71 vicm=1.1 | 83.052 | 162.53 | met on the schematic |
| Phase margin of the reference's amplifier loop | at least 60 | 76.833 | deg | ff_cold vdd=1.71 | 76.833 | 79.75 | met on the schematic |
| DC solutions of the reference loop over the whole gate range | at least 1, at most 1 | 1 |  | tt vdd=1.71 | 1 | 1 | met on the schematic |
| Start-up time of the reference from VDD at 90%, ramps of 1 and 100 us | at most 5 | 1.4704 | us | ss_cold vdd=1.71 | 0.84944 | 1.4704 | met on the schematic |
| Start-up time of the reference from VDD at 90%, every draw | at most 5 | 1.4874 | us | ss_cold sample 15 | 1.0453 | 1.4874 | met on the schematic |
| Least Vds over Vdsat of the driver and replica tails and cascodes, fully switched, every draw | at least 50 | 72.33 | mV | ss_cold vdd=1.71 sample 14 | 72.33 | 175.36 | met on the schematic |
| Effective capacitance of each side of x1, the input stage output | no limit | 196.4 | fF | ss_hot vdd=1.71 vicm=1.1 | 196.4 | 196.4 | measured on the schematic (stretch) |
| Effective capacitance of each side of mid, between the Cherry-Hooper stages | no limit | 92.303 | fF | ss_hot vdd=1.71 vicm=1.1 | 92.303 | 92.303 | measured on the schematic (stretch) |
| Effective capacitance of each side of x3, the core output | no limit | 84.847 | fF | ss_hot vdd=1.71 vicm=1.1 | 84.847 | 84.847 | measured on the schematic (stretch) |
| Effective capacitance of each side of the driver output, the CDR load included | no limit | 204.8 | fF | ss_hot vdd=1.71 vicm=1.1 | 204.8 | 204.8 | measured on the schematic (stretch) |
| Phase margin of the swing replica loop | at least 60 | 67.279 | deg | ff_cold vdd=1.71 | 67.279 | 72.275 | met on the schematic |
| Edge overshoot of the limited output, swing over settled amplitude less one | at most 12 | 9.749 | % | ss_hot vdd=1.89 vinpp=0.5 | 0.045 | 9.749 | met on the schematic (stretch) |
| Small-signal gain of the fitted model, from the block benches | at least 32 | 35.113 | dB | ff_hot | 35.113 | 47.163 | met on the schematic |
