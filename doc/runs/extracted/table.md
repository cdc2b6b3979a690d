| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential small-signal gain, whole chain | at least 32 | 35.517 | dB | ff_hot vdd=1.71 vicm=1.3 | 35.517 | 48.288 | met on the schematic |
| -3 dB bandwidth, whole chain | at least 1.7 | 1.8196 | GHz | ss_hot vdd=1.71 vicm=1.1 | 1.8196 | 2.8715 | met on the schematic |
| First Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | tt vdd=1.71 vicm=1.1 | 1e-05 | 2e-05 | met on the schematic |
| Second Cherry-Hooper stage, closed-loop peaking of its own transfer | at most 1 | 2e-05 | dB | tt vdd=1.71 vicm=1.1 | 1e-05 | 2e-05 | met on the schematic |
| Differential output swing, inputs of 10 and 500 mVpp | at least 300, at most 500 | 367.58 | mV | ff_hot vdd=1.71 vinpp=0.01 | 367.58 | 431.19 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp, trim at mid-code | at most 60 | 0.786 | ps | ss_cold vinpp=0.01 | 0.232 | 0.786 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors after start-up calibration, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Input-referred offset before trim, sigma of 20 draws | no limit | 2.3605 | mV | tt, sigma of 20 samples | 2.3591 | 2.3828 | measured on the schematic (stretch) |
| Input-referred offset after calibration, every draw | at most 1.5 | 0.45343 | mV | ff_hot sample 7 | 2.0549e-05 | 0.45343 | met on the schematic |
| Final trim code, never an end code | at least 1, at most 62 | 43 |  | tt sample 19 | 25 | 43 | met on the schematic |
| Calibration done after enable | at most 2 | 1.3904 | us | ss_cold sample 2 | 1.3904 | 1.3904 | met on the schematic |
| Start-up time of the reference released from its zero-current state, supply steady | at most 5 | 1.8451 | us | ss_cold vdd=1.71 | 1.0064 | 1.8451 | met on the schematic |
| Supply power, idle data path, typical | at most 30 | 28.309 | mW | tt | 28.309 | 28.309 | met on the schematic |
| Output noise to 2 GHz over midband gain, estimated from .noise | at most 400 | 111.25 | uV | tt | 111.25 | 111.25 | met on the schematic (stretch) |
| Model -3 dB bandwidth against the transistors, magnitude of the error | at most 10 | 1.7287 | % | ff_hot | 1.3632 | 1.7287 | met on the schematic |
| Model eye opening at 10 mVpp, 2^15-1 pattern | at least 0.7 | 0.96584 | UI | tt | 0.96584 | 0.96584 | met on the schematic (stretch) |
| Output step of the calibration unit at code 32, in LSB, sign included | at least 0.4, at most 0.6 | 0.49914 | LSB | ss_hot | 0.49914 | 0.4998 | met on the schematic |
| Input-referred trim step, change from one end of the temperature range to the other | at least -3.5, at most 3.5 | 3.0687 | % | ff_cold | -2.73 | 3.0687 | met on the schematic |
| Input-referred trim step, change from 1.71 to 1.89 V | at least -3.5, at most 3.5 | 1.3044 | % | ff_hot | 0.79008 | 1.3044 | met on the schematic |
| Phase margin of the trim DAC's gm-replica loop | at least 60 | 71.276 | deg | ss_cold vdd=1.89 | 71.276 | 79.899 | met on the schematic |
| Input-referred offset after calibration, read again at the other end of the temperature range | at most 1 | 0.69805 | mV | ff_cold sample 11 | 0.0068189 | 0.69805 | met on the schematic |
| Peak-to-peak deterministic jitter at 10 mVpp with 1.0 mV of DC offset at the pins | at most 60 | 38.014 | ps | ss_cold vinpp=0.01 vos_pins=0.001 | 26.021 | 38.014 | met on the schematic |
| Differential output swing inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 367.58 | mV | ff_hot vdd=1.71 vinpp=0.01 | 367.58 | 431.19 | met on the schematic |
| Settled eye-centre amplitude inside the design window, inputs of 10 and 500 mVpp | at least 320, at most 480 | 367.25 | mV | ff_hot vdd=1.71 vinpp=0.01 | 367.25 | 390.68 | met on the schematic |
| Least Vds - Vdsat over the current sources and cascodes that must be saturated | at least 50 | 59.781 | mV | ss_cold vdd=1.71 vicm=1.1 | 59.781 | 130.65 | met on the schematic |
| Settled differential output of the fully switched driver, DC, every draw | at least 320, at most 480 | 358.04 | mV | ff_cold vdd=1.71 sample 11 | 358.04 | 409.61 | met on the schematic |
| Least Vds over Vdsat of the driver and replica tails and cascodes, fully switched | at least 50 | 91.818 | mV | ss_cold vdd=1.71 vicm=1.1 | 91.818 | 168.68 | met on the schematic |
| Phase margin of the reference's amplifier loop | at least 60 | 78.868 | deg | ff_cold vdd=1.71 | 78.868 | 81.431 | met on the schematic |
| DC solutions of the reference loop over the whole gate range | at least 1, at most 1 | 1 |  | tt vdd=1.71 | 1 | 1 | met on the schematic |
| Start-up time of the reference from VDD at 90%, ramps of 100 ns, 1 us and 100 us | at most 5 | 1.8408 | us | ss_cold vdd=1.71 | 1.0334 | 1.8408 | met on the schematic |
| Start-up time of the reference from VDD at 90%, every draw | at most 5 | 1.8744 | us | ss_cold sample 15 | 1.449 | 1.8744 | met on the schematic |
| Start-up time of the reference released from its zero-current state, every draw | at most 5 | 1.348 | us | tt sample 15 | 1.1406 | 1.348 | met on the schematic |
| Least Vds over Vdsat of the driver and replica tails and cascodes, fully switched, every draw | at least 50 | 74.562 | mV | ss_cold vdd=1.71 sample 10 | 74.562 | 175.19 | met on the schematic |
| LOS high throughout calibration, 1 if so | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| LOS edges after its first fall following CAL_DONE, PRBS7 at 10 mVpp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| CAL_DONE to LOS low for good, data arriving 1749.2 ns into the run | no limit | 322.8 | ns | tt | 322.8 | 334.9 | measured on the schematic (stretch) |
| Effective capacitance of each side of x1, the input stage output | no limit | 210.43 | fF | ss_hot vdd=1.71 vicm=1.1 | 210.43 | 210.43 | measured on the schematic (stretch) |
| Effective capacitance of each side of mid, between the Cherry-Hooper stages | no limit | 97.741 | fF | ss_hot vdd=1.71 vicm=1.1 | 97.741 | 97.741 | measured on the schematic (stretch) |
| Effective capacitance of each side of x3, the core output | no limit | 99.076 | fF | ss_hot vdd=1.71 vicm=1.1 | 99.076 | 99.076 | measured on the schematic (stretch) |
| Effective capacitance of each side of the driver output, the CDR load included | no limit | 221.99 | fF | ss_hot vdd=1.71 vicm=1.1 | 221.99 | 221.99 | measured on the schematic (stretch) |
| Phase margin of the swing replica loop | at least 60 | 66.454 | deg | ff_cold vdd=1.71 | 66.454 | 71.617 | met on the schematic |
| Edge overshoot of the limited output, swing over settled amplitude less one | at most 12 | 10.975 | % | ss_hot vdd=1.89 vinpp=0.5 | 0.04 | 10.975 | met on the schematic (stretch) |
| Output common mode, inputs balanced | no limit | 1.7039 | V | tt | 1.6133 | 1.7039 | measured on the schematic (stretch) |
| Differential output impedance at 1 MHz | no limit | 195.5 | ohm | tt | 160.27 | 239.17 | measured on the schematic (stretch) |
| Output rise time, 20 to 80%, 50 fF a side, 10 mVpp in | no limit | 43.093 | ps | tt | 36.878 | 67.538 | measured on the schematic (stretch) |
| Output fall time, 20 to 80%, 50 fF a side, 10 mVpp in | no limit | 43.199 | ps | tt | 36.989 | 67.631 | measured on the schematic (stretch) |
| Output rise time, 20 to 80%, 50 fF a side, 500 mVpp in | no limit | 26.72 | ps | tt | 22.19 | 33.64 | measured on the schematic (stretch) |
| Output fall time, 20 to 80%, 50 fF a side, 500 mVpp in | no limit | 27.15 | ps | tt | 22.47 | 34.16 | measured on the schematic (stretch) |
| Differential input resistance at 1 MHz | no limit | 96.943 | ohm | tt | 79.76 | 118.19 | measured on the schematic (stretch) |
| Differential input resistance at 1 MHz while CAL_SHORT is high | no limit | 96.943 | ohm | tt | 79.76 | 118.19 | measured on the schematic (stretch) |
| Differential input capacitance, INP to INN, at 1.25 GHz | no limit | 284.52 | fF | tt | 274.72 | 294.29 | measured on the schematic (stretch) |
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
| Supply power, idle data path, every corner at both supply ends | no limit | 26.401 | mW | tt vdd=1.71 | 22.247 | 34.328 | measured on the schematic (stretch) |
| Small-signal gain of the fitted model, from the block benches | at least 32 | 35.543 | dB | ff_hot | 35.543 | 47.414 | met on the schematic |
