# Crossings

Written by `make crossings` (benches/crossings.py) from `signoff sim` runs of the project's own benches at the corners of benches/crossings.toml, which the locked corners do not hold: each process against the other resistor corner at -40 and 85 C, and the skewed processes sf and fs for the calibration with two mismatch draws (signoff runs no fewer). The netlists are those that signoff/dasla.toml simulates, so the core is extracted where it has a layout. A figure outside a limit of the specification is named in the last column.

## ac

`signoff sim benches/crossings.toml ac --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.ac`

| Corner | Conditions | gain_db | bw_ghz | ch1_peaking_db | ch2_peaking_db | pair_source_v | Outside a limit |
|---|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vicm=1.1 | 39.42 | 2.637 | 1e-05 | 1e-05 | 0.28721 | none |
| ss_lowres_cold | vdd=1.71 vicm=1.3 | 39.508 | 2.8084 | 1e-05 | 1e-05 | 0.45826 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.1 | 40.599 | 2.655 | 1e-05 | 1e-05 | 0.29256 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.3 | 40.696 | 2.8473 | 1e-05 | 1e-05 | 0.46402 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.1 | 35.841 | 2.3773 | 1e-05 | 2e-05 | 0.31089 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.3 | 35.946 | 2.4807 | 1e-05 | 1e-05 | 0.47997 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.1 | 37.093 | 2.4015 | 2e-05 | 1e-05 | 0.31617 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.3 | 37.218 | 2.5142 | 1e-05 | 1e-05 | 0.48577 | none |
| ff_highres_cold | vdd=1.71 vicm=1.1 | 46.262 | 2.3375 | 2e-05 | 2e-05 | 0.38983 | none |
| ff_highres_cold | vdd=1.71 vicm=1.3 | 46.263 | 2.3955 | 2e-05 | 2e-05 | 0.56353 | none |
| ff_highres_cold | vdd=1.89 vicm=1.1 | 47.478 | 2.3651 | 1e-05 | 1e-05 | 0.3981 | none |
| ff_highres_cold | vdd=1.89 vicm=1.3 | 47.5 | 2.4268 | 2e-05 | 1e-05 | 0.57238 | none |
| ff_highres_hot | vdd=1.71 vicm=1.1 | 42.571 | 2.0707 | 2e-05 | 1e-05 | 0.41558 | none |
| ff_highres_hot | vdd=1.71 vicm=1.3 | 42.525 | 2.1183 | 2e-05 | 2e-05 | 0.58864 | none |
| ff_highres_hot | vdd=1.89 vicm=1.1 | 43.823 | 2.0962 | 2e-05 | 2e-05 | 0.42407 | none |
| ff_highres_hot | vdd=1.89 vicm=1.3 | 43.822 | 2.1453 | 2e-05 | 2e-05 | 0.59789 | none |

- row gain, met on the schematic: 35.8414 dB (at least 32) at ss_lowres_hot vdd=1.71 vicm=1.1; 16 values from 35.841 to 47.5
- row bandwidth, met on the schematic: 2.07073 GHz (at least 1.7) at ff_highres_hot vdd=1.71 vicm=1.1; 16 values from 2.0707 to 2.8473
- row ch1_stability, met on the schematic: 2e-05 dB (at most 1) at ss_lowres_hot vdd=1.89 vicm=1.1; 16 values from 1e-05 to 2e-05
- row ch2_stability, met on the schematic: 2e-05 dB (at most 1) at ss_lowres_hot vdd=1.71 vicm=1.1; 16 values from 1e-05 to 2e-05

## prbs

`signoff sim benches/crossings.toml prbs --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.prbs`

| Corner | Conditions | vin_pins_mvpp | swing_mvpp | settled_mvpp | dj_pp_ps | Outside a limit |
|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vinpp=0.01 | 10 | 375.09 | 362.32 | 0.196 | none |
| ss_lowres_cold | vdd=1.71 vinpp=0.5 | 500 | 403.05 | 362.16 | 1.152 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.01 | 10 | 414.65 | 400.32 | 0.238 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.5 | 500 | 442.5 | 400.04 | 0.666 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.01 | 10 | 356 | 354.35 | 0.241 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.5 | 500 | 407.47 | 363.08 | 1.203 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.01 | 10 | 396.38 | 394.42 | 0.261 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.5 | 500 | 445.15 | 400.88 | 0.829 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.01 | 10 | 393.61 | 362.41 | 0.353 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.5 | 500 | 403.47 | 361.35 | 1.626 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.01 | 10 | 431.35 | 400.15 | 0.396 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.5 | 500 | 441.73 | 399.24 | 1.065 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.01 | 10 | 389.7 | 364.24 | 0.301 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.5 | 500 | 402.13 | 362 | 1.855 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.01 | 10 | 428.91 | 402.08 | 0.331 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.5 | 500 | 440.66 | 399.83 | 1.815 | none |
| ss_lowres_cold | vinpp=0.01 | 10 | 375.09 | 362.32 | 0.196 | none |
| ss_lowres_hot | vinpp=0.01 | 10 | 356 | 354.35 | 0.241 | none |
| ff_highres_cold | vinpp=0.01 | 10 | 393.61 | 362.41 | 0.353 | none |
| ff_highres_hot | vinpp=0.01 | 10 | 389.7 | 364.24 | 0.301 | none |
| ss_lowres_cold | vinpp=0.01 vos_pins=0.001 | 10 | 373.67 | 361.73 | 28.333 | none |
| ss_lowres_hot | vinpp=0.01 vos_pins=0.001 | 10 | 353.18 | 348.93 | 29.864 | none |
| ff_highres_cold | vinpp=0.01 vos_pins=0.001 | 10 | 392.31 | 362.28 | 29.895 | none |
| ff_highres_hot | vinpp=0.01 vos_pins=0.001 | 10 | 388.36 | 364.02 | 34.118 | none |

- row swing, met on the schematic: 445.153 mV (at least 300, at most 500) at ss_lowres_hot vdd=1.89 vinpp=0.5; 16 values from 356 to 445.15
- row jitter, met on the schematic: 0.353 ps (at most 60) at ff_highres_cold vinpp=0.01; 4 values from 0.196 to 0.353
- row jitter_offset, met on the schematic: 34.118 ps (at most 60) at ff_highres_hot vinpp=0.01 vos_pins=0.001; 4 values from 28.333 to 34.118
- row swing_margin, met on the schematic: 445.153 mV (at least 320, at most 480) at ss_lowres_hot vdd=1.89 vinpp=0.5; 16 values from 356 to 445.15
- row settled_margin, met on the schematic: 354.348 mV (at least 320, at most 480) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 354.35 to 402.08
- row overshoot, missed on the schematic: 12.224 % (at most 12) at ss_lowres_hot vdd=1.71 vinpp=0.5; 16 values from 0.468 to 12.224, 1 outside

## cal

`signoff sim benches/crossings.toml cal --corner sf_cold,sf_hot,fs_cold,fs_hot -j 8 --out build/signoff/crossings.cal --samples 2`

| Corner | Conditions | offset_mv | final_code | residual_mv | cal_time_us | Outside a limit |
|---|---|---|---|---|---|---|
| sf_cold |  | -1.228..4.1149 | 30..39 | 0.02457..0.1465 | 1.3904..1.3904 | none |
| sf_hot |  | -0.59378..5.5696 | 31..42 | 0.027022..0.17042 | 1.3904 | none |
| fs_cold |  | -1.2821..4.0303 | 30..39 | 0.0074863..0.04758 | 1.3904 | none |
| fs_hot |  | -0.68588..5.4111 | 31..41 | 0.047759..0.18492 | 1.3904 | none |

- row offset_trimmed, met on the schematic: 0.184921 mV (at most 1.5) at fs_hot sample 2; 8 values from 0.0074863 to 0.18492
- row trim_code, met on the schematic: 42 (at least 1, at most 62) at sf_hot sample 2; 8 values from 30 to 42
- row cal_time, met on the schematic: 1.3904 us (at most 2) at sf_cold sample 1; 8 values from 1.3904 to 1.3904
- row trim_drift, missed on the schematic: 1.55914 mV (at most 1) at sf_hot sample 2; 8 values from 0.55399 to 1.5591, 4 outside
