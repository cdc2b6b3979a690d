| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply power, idle data path, typical | at most 30 | 27.865 | mW | tt | 27.865 | 27.865 | met on the schematic |
| Output common mode, inputs balanced | no limit | 1.704 | V | tt | 1.6133 | 1.704 | measured on the schematic (stretch) |
| Differential output impedance at 1 MHz | no limit | 195.5 | ohm | tt | 160.25 | 239.17 | measured on the schematic (stretch) |
| Output rise time, 20 to 80%, 50 fF a side, 10 mVpp in | no limit | 41.675 | ps | tt | 34.914 | 66.259 | measured on the schematic (stretch) |
| Output fall time, 20 to 80%, 50 fF a side, 10 mVpp in | no limit | 41.745 | ps | tt | 35.008 | 66.358 | measured on the schematic (stretch) |
| Output rise time, 20 to 80%, 50 fF a side, 500 mVpp in | no limit | 24.91 | ps | tt | 20.74 | 31.49 | measured on the schematic (stretch) |
| Output fall time, 20 to 80%, 50 fF a side, 500 mVpp in | no limit | 25.07 | ps | tt | 20.94 | 31.67 | measured on the schematic (stretch) |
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
| Supply power, idle data path, every corner at both supply ends | no limit | 25.989 | mW | tt vdd=1.71 | 22.023 | 33.66 | measured on the schematic (stretch) |
