| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 36.157 | dB | ff_hot vdd=1.71 vicm=1.3 | 36.157 | 47.308 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 2.161 | GHz | ss_hot vdd=1.71 vicm=1.1 | 2.161 | 3.5942 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 1e-05 | dB | tt vdd=1.71 vicm=1.1 | 0 | 1e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | ss_cold vdd=1.71 vicm=1.3 | 0 | 2e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 501.54 | mV | ss_hot vdd=1.89 vinpp=0.5 | 302.43 | 501.54 | missed on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.406 | ps | ss_hot vinpp=0.01 | 0.109 | 0.406 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 501.54 | mV | ss_hot vdd=1.89 vinpp=0.5 | 302.43 | 501.54 | missed on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 288.22 | mV | ff_cold vdd=1.71 vinpp=0.01 | 288.22 | 453.15 | missed on the schematic |
