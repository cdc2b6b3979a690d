| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 34.97 | dB | ff_hot vdd=1.71 vicm=1.3 | 34.97 | 47.626 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 2.1345 | GHz | ss_hot vdd=1.71 vicm=1.1 | 2.1345 | 3.5166 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | ss_hot vdd=1.71 vicm=1.3 | 0 | 2e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 1e-05 | dB | tt vdd=1.71 vicm=1.1 | 0 | 1e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 456.74 | mV | ss_hot vdd=1.89 vinpp=0.5 | 346.4 | 456.74 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.223 | ps | ss_hot vinpp=0.01 | 0.07 | 0.223 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp with 1.0 mV of DC offset at the pins | at most 60 | 31.554 | ps | ss_hot vinpp=0.01 vos_pins=0.001 | 21.751 | 31.554 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 456.74 | mV | ss_hot vdd=1.89 vinpp=0.5 | 346.4 | 456.74 | met on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 346.21 | mV | ff_hot vdd=1.71 vinpp=0.01 | 346.21 | 402.67 | met on the schematic |
| Edge overshoot of the limited output, swing over settled amplitude less one | at most 12 | 15.119 | % | ss_hot vdd=1.71 vinpp=0.5 | 0.04 | 15.119 | missed on the schematic (stretch) |
