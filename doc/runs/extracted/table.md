| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 35.241 | dB | ff_hot vdd=1.71 vicm=1.3 | 35.241 | 48.184 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 1.871 | GHz | ss_hot vdd=1.71 vicm=1.1 | 1.871 | 2.9216 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 3e-05 | dB | ss_hot vdd=1.89 vicm=1.1 | 1e-05 | 3e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | tt vdd=1.71 vicm=1.3 | 1e-05 | 2e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 365.07 | mV | ff_hot vdd=1.71 vinpp=0.01 | 365.07 | 431.18 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.724 | ps | ss_cold vinpp=0.01 | 0.227 | 0.724 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Input-referred offset before trim, sigma of 20 draws | no limit | 2.3402 | mV | tt, sigma of 20 samples | 2.3323 | 2.3799 | measured on the schematic (stretch) |
| Input-referred offset after calibration, every draw | at most 1.5 | 0.62397 | mV | ff_hot sample 2 | 0.0035545 | 0.62397 | met on the schematic |
| Final trim code, never an end code | at least 1, at most 62 | 41 |  | ss_hot sample 19 | 23 | 41 | met on the schematic |
| Calibration done after enable | at most 2 | 1.3904 | us | ss_cold sample 12 | 1.3904 | 1.3904 | met on the schematic |
| Supply power, idle data path, typical | at most 30 | 28.257 | mW | tt | 28.257 | 28.257 | met on the schematic |
| Output noise to 2 GHz over midband gain, estimated from .noise | at most 400 | 113.47 | uV | tt | 113.47 | 113.47 | met on the schematic (stretch) |
| Model -3 dB bandwidth against the transistors, magnitude of the error | at most 10 | 1.936 | % | ff_cold | 1.4164 | 1.936 | met on the schematic |
| Model eye opening at 10 mVpp, 2^15-1 pattern | at least 0.7 | 0.96509 | UI | tt | 0.96509 | 0.96509 | met on the schematic (stretch) |
| Output step of the calibration unit at code 32, in LSB, sign included | at least 0.4, at most 0.6 | 0.49914 | LSB | ss_hot | 0.49914 | 0.49979 | met on the schematic |
| Input-referred trim step, change from one end of the temperature range to the other | at least -3.5, at most 3.5 | 2.1237 | % | ff_cold | -1.8337 | 2.1237 | met on the schematic |
| Input-referred trim step, change from 1.71 to 1.89 V | at least -3.5, at most 3.5 | 1.3336 | % | ff_hot | 0.86888 | 1.3336 | met on the schematic |
| Phase margin of the trim DAC's gm-replica loop | at least 60 | 71.276 | deg | ss_cold vdd=1.89 | 71.276 | 79.899 | met on the schematic |
| Input-referred offset after calibration, read again at the other end of the temperature range | at most 1 | 0.72128 | mV | ff_hot sample 2 | 0.00051782 | 0.72128 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp with 1.0 mV of DC offset at the pins | at most 60 | 36.783 | ps | ss_cold vinpp=0.01 vos_pins=0.001 | 25.528 | 36.783 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 365.07 | mV | ff_hot vdd=1.71 vinpp=0.01 | 365.07 | 431.18 | met on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 364.71 | mV | ff_hot vdd=1.71 vinpp=0.01 | 364.71 | 390.46 | met on the schematic |
| Least Vds - Vdsat over the current sources and cascodes that must be saturated | at least 50 | 62.214 | mV | ss_cold vdd=1.71 vicm=1.3 | 62.214 | 142.75 | met on the schematic |
| Settled differential output of the fully switched driver, DC, every draw | at least 320, at most 480 | 353.92 | mV | ff_cold vdd=1.71 sample 14 | 353.92 | 405.85 | met on the schematic |
| Least Vds over Vdsat of the driver and replica tails and cascodes, fully switched | at least 50 | 91.82 | mV | ss_cold vdd=1.71 vicm=1.1 | 91.82 | 168.69 | met on the schematic |
| Phase margin of the reference's amplifier loop | at least 60 | 78.836 | deg | ff_cold vdd=1.71 | 78.836 | 81.401 | met on the schematic |
| DC solutions of the reference loop over the whole gate range | at least 1, at most 1 | 1 |  | tt vdd=1.71 | 1 | 1 | met on the schematic |
| Start-up time of the reference from VDD at 90%, ramps of 1 and 100 us | at most 5 | 1.4701 | us | ss_cold vdd=1.71 | 0.84939 | 1.4701 | met on the schematic |
| Start-up time of the reference from VDD at 90%, every draw | at most 5 | 1.4873 | us | ss_cold sample 15 | 1.0452 | 1.4873 | met on the schematic |
| Least Vds over Vdsat of the driver and replica tails and cascodes, fully switched, every draw | at least 50 | 79.815 | mV | ss_cold vdd=1.71 sample 16 | 79.815 | 181.87 | met on the schematic |
| LOS high throughout calibration, 1 if so | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| LOS edges after its first fall following CAL_DONE, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| CAL_DONE to LOS low for good, data arriving 1749.2 ns into the run | no limit | 323.8 | ns | tt | 323.8 | 342.5 | measured on the schematic (stretch) |
| Effective capacitance of each side of x1, the input stage output | no limit | 196.54 | fF | ss_hot vdd=1.71 vicm=1.1 | 196.54 | 196.54 | measured on the schematic (stretch) |
| Effective capacitance of each side of mid, between the Cherry-Hooper stages | no limit | 97.421 | fF | ss_hot vdd=1.71 vicm=1.1 | 97.421 | 97.421 | measured on the schematic (stretch) |
| Effective capacitance of each side of x3, the core output | no limit | 99.068 | fF | ss_hot vdd=1.71 vicm=1.1 | 99.068 | 99.068 | measured on the schematic (stretch) |
| Effective capacitance of each side of the driver output, the CDR load included | no limit | 221.99 | fF | ss_hot vdd=1.71 vicm=1.1 | 221.99 | 221.99 | measured on the schematic (stretch) |
| Phase margin of the swing replica loop | at least 60 | 66.454 | deg | ff_cold vdd=1.71 | 66.454 | 71.617 | met on the schematic |
| Edge overshoot of the limited output, swing over settled amplitude less one | at most 12 | 10.963 | % | ss_hot vdd=1.89 vinpp=0.5 | 0.052 | 10.963 | met on the schematic (stretch) |
| Output common mode, inputs balanced | no limit | 1.7039 | V | tt | 1.6133 | 1.7039 | measured on the schematic (stretch) |
| Differential output impedance at 1 MHz | no limit | 195.5 | ohm | tt | 160.25 | 239.17 | measured on the schematic (stretch) |
| Output rise time, 20 to 80%, 50 fF a side, 10 mVpp in | no limit | 43.005 | ps | tt | 36.565 | 67.484 | measured on the schematic (stretch) |
| Output fall time, 20 to 80%, 50 fF a side, 10 mVpp in | no limit | 43.079 | ps | tt | 36.648 | 67.566 | measured on the schematic (stretch) |
| Output rise time, 20 to 80%, 50 fF a side, 500 mVpp in | no limit | 26.85 | ps | tt | 22.17 | 33.66 | measured on the schematic (stretch) |
| Output fall time, 20 to 80%, 50 fF a side, 500 mVpp in | no limit | 27.07 | ps | tt | 22.41 | 34.21 | measured on the schematic (stretch) |
| Differential input resistance at 1 MHz | no limit | 96.943 | ohm | tt | 79.76 | 118.19 | measured on the schematic (stretch) |
| Differential input resistance at 1 MHz while CAL_SHORT is high | no limit | 96.943 | ohm | tt | 79.76 | 118.19 | measured on the schematic (stretch) |
| Differential input capacitance, INP to INN, at 1.25 GHz | no limit | 247.07 | fF | tt | 237.66 | 254.45 | measured on the schematic (stretch) |
| IREF pin voltage at 100 uA | no limit | 1.1067 | V | tt | 1.0578 | 1.1577 | measured on the schematic (stretch) |
| IREF incremental resistance, 90 to 110 uA | no limit | 2699 | ohm | tt | 2207.3 | 3162.4 | measured on the schematic (stretch) |
| CLK switching threshold, clkbuf_8 of the routed logic | no limit | 0.82115 | V | tt | 0.74912 | 0.82115 | measured on the schematic (stretch) |
| RST_N and CAL_EN switching threshold, clkdlybuf4s15_1 of the routed logic | no limit | 0.8225 | V | tt | 0.7505 | 0.8225 | measured on the schematic (stretch) |
| CAL_DONE high from buf_2, current out at 0.2 V below VDD | no limit | 0.084575 | mA | tt | 0.066246 | 0.089204 | measured on the schematic (stretch) |
| CAL_DONE low from buf_2, current in at 0.2 V | no limit | 0.24538 | mA | tt | 0.16776 | 0.32893 | measured on the schematic (stretch) |
| CAL_DONE high from buf_2, output resistance at VDD | no limit | 2095.5 | ohm | tt | 1948.2 | 2590.6 | measured on the schematic (stretch) |
| CAL_DONE low from buf_2, output resistance at ground | no limit | 709.62 | ohm | tt | 518.35 | 1033 | measured on the schematic (stretch) |
| CAL_DONE high from clkdlybuf4s15_1 of the routed logic, current out at 0.2 V below VDD | no limit | 0.042287 | mA | tt | 0.033123 | 0.044602 | measured on the schematic (stretch) |
| CAL_DONE low from clkdlybuf4s15_1 of the routed logic, current in at 0.2 V | no limit | 0.075277 | mA | tt | 0.04901 | 0.10101 | measured on the schematic (stretch) |
| CAL_DONE high from clkdlybuf4s15_1 of the routed logic, output resistance at VDD | no limit | 4191.1 | ohm | tt | 3896.3 | 5181.1 | measured on the schematic (stretch) |
| CAL_DONE low from clkdlybuf4s15_1 of the routed logic, output resistance at ground | no limit | 2324.4 | ohm | tt | 1711.8 | 3515.6 | measured on the schematic (stretch) |
| Supply power, idle data path, every corner at both supply ends | no limit | 26.353 | mW | tt vdd=1.71 | 22.324 | 34.142 | measured on the schematic (stretch) |
| Small-signal gain of the fitted model, from the block benches | at least 32 | 35.258 | dB | ff_hot | 35.258 | 47.319 | met on the schematic |
