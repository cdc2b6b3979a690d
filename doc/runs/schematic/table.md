| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 33.934 | dB | ff_hot vdd=1.71 vicm=1.3 | 33.934 | 47.809 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 2.1729 | GHz | ss_hot vdd=1.71 vicm=1.1 | 2.1729 | 3.447 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | ss_hot vdd=1.71 vicm=1.1 | 0 | 2e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | ss_cold vdd=1.71 vicm=1.1 | 0 | 2e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 336.09 | mV | ff_hot vdd=1.71 vinpp=0.01 | 336.09 | 445.48 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.204 | ps | ss_hot vinpp=0.01 | 0.069 | 0.204 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp with 1.0 mV of DC offset at the pins | at most 60 | 31.503 | ps | ss_cold vinpp=0.01 vos_pins=0.001 | 22.164 | 31.503 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 336.09 | mV | ff_hot vdd=1.71 vinpp=0.01 | 336.09 | 445.48 | met on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 335.71 | mV | ff_hot vdd=1.71 vinpp=0.01 | 335.71 | 402.2 | met on the schematic |
| Edge overshoot of the limited output, swing over settled amplitude less one | at most 12 | 11.871 | % | ss_hot vdd=1.71 vinpp=0.5 | 0.087 | 11.871 | met on the schematic (stretch) |
