| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 34.218 | dB | ff_hot vdd=1.71 vicm=1.3 | 34.218 | 47.627 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 2.2279 | GHz | ss_hot vdd=1.71 vicm=1.1 | 2.2279 | 3.536 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | tt vdd=1.71 vicm=1.1 | 0 | 2e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | ss_cold vdd=1.71 vicm=1.1 | 0 | 2e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 353.85 | mV | ff_hot vdd=1.71 vinpp=0.01 | 353.85 | 433.24 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.276 | ps | ss_hot vinpp=0.01 | 0.1 | 0.276 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp with 1.0 mV of DC offset at the pins | at most 60 | 31.013 | ps | ss_cold vinpp=0.01 vos_pins=0.001 | 21.837 | 31.013 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 353.85 | mV | ff_hot vdd=1.71 vinpp=0.01 | 353.85 | 433.24 | met on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 353.38 | mV | ff_hot vdd=1.71 vinpp=0.01 | 353.38 | 389.37 | met on the schematic |
| Edge overshoot of the limited output, swing over settled amplitude less one | at most 12 | 11.658 | % | ss_hot vdd=1.71 vinpp=0.5 | 0.088 | 11.658 | met on the schematic (stretch) |
