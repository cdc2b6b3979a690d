# Crossings

Written by `make crossings` (benches/crossings.py) from `signoff sim` runs of the project's own benches at the corners of benches/crossings.toml, which the locked corners do not hold: each process against the other resistor corner at -40 and 85 C, and the skewed processes sf and fs for the calibration with two mismatch draws (signoff runs no fewer). The netlists are those that signoff/dasla.toml simulates, so the core is extracted where it has a layout. A figure outside a limit of the specification is named in the last column.

## ac

`signoff sim benches/crossings.toml ac --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.ac`

| Corner | Conditions | gain_db | bw_ghz | ch1_peaking_db | ch2_peaking_db | pair_source_v | Outside a limit |
|---|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vicm=1.1 | 39.373 | 2.6127 | 1e-05 | 1e-05 | 0.28716 | none |
| ss_lowres_cold | vdd=1.71 vicm=1.3 | 39.46 | 2.7775 | 1e-05 | 1e-05 | 0.45821 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.1 | 40.552 | 2.6334 | 1e-05 | 1e-05 | 0.29251 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.3 | 40.648 | 2.8178 | 1e-05 | 1e-05 | 0.46397 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.1 | 34.042 | 2.4324 | 1e-05 | 1e-05 | 0.31155 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.3 | 34.151 | 2.5388 | 1e-05 | 1e-05 | 0.48074 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.1 | 35.279 | 2.4563 | 1e-05 | 1e-05 | 0.31684 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.3 | 35.406 | 2.5721 | 1e-05 | 1e-05 | 0.48654 | none |
| ff_highres_cold | vdd=1.71 vicm=1.1 | 47.079 | 2.2604 | 2e-05 | 1e-05 | 0.38943 | none |
| ff_highres_cold | vdd=1.71 vicm=1.3 | 47.078 | 2.3134 | 1e-05 | 2e-05 | 0.5631 | none |
| ff_highres_cold | vdd=1.89 vicm=1.1 | 48.293 | 2.2894 | 1e-05 | 1e-05 | 0.39769 | none |
| ff_highres_cold | vdd=1.89 vicm=1.3 | 48.312 | 2.3455 | 1e-05 | 1e-05 | 0.57194 | none |
| ff_highres_hot | vdd=1.71 vicm=1.1 | 41.819 | 2.0665 | 1e-05 | 2e-05 | 0.4163 | none |
| ff_highres_hot | vdd=1.71 vicm=1.3 | 41.78 | 2.1125 | 1e-05 | 2e-05 | 0.58944 | none |
| ff_highres_hot | vdd=1.89 vicm=1.1 | 43.068 | 2.0928 | 2e-05 | 1e-05 | 0.42481 | none |
| ff_highres_hot | vdd=1.89 vicm=1.3 | 43.07 | 2.1402 | 1e-05 | 2e-05 | 0.59869 | none |

- row gain, met on the schematic: 34.0425 dB (at least 32) at ss_lowres_hot vdd=1.71 vicm=1.1; 16 values from 34.042 to 48.312
- row bandwidth, met on the schematic: 2.06649 GHz (at least 1.7) at ff_highres_hot vdd=1.71 vicm=1.1; 16 values from 2.0665 to 2.8178
- row ch1_stability, met on the schematic: 2e-05 dB (at most 1) at ff_highres_cold vdd=1.71 vicm=1.1; 16 values from 1e-05 to 2e-05
- row ch2_stability, met on the schematic: 2e-05 dB (at most 1) at ff_highres_cold vdd=1.71 vicm=1.3; 16 values from 1e-05 to 2e-05

## prbs

`signoff sim benches/crossings.toml prbs --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.prbs`

| Corner | Conditions | vin_pins_mvpp | swing_mvpp | settled_mvpp | dj_pp_ps | Outside a limit |
|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vinpp=0.01 | 10 | 375.1 | 362.27 | 0.185 | none |
| ss_lowres_cold | vdd=1.71 vinpp=0.5 | 500 | 396.38 | 362.21 | 1.229 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.01 | 10 | 414.7 | 400.27 | 0.226 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.5 | 500 | 435.12 | 400.09 | 0.714 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.01 | 10 | 339.57 | 339.17 | 0.22 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.5 | 500 | 399.09 | 363.2 | 1.009 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.01 | 10 | 381.02 | 380.69 | 0.246 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.5 | 500 | 436.99 | 401 | 0.743 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.01 | 10 | 395.91 | 362.43 | 0.402 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.5 | 500 | 394.69 | 361.41 | 1.921 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.01 | 10 | 433.51 | 400.13 | 0.451 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.5 | 500 | 432.55 | 399.29 | 1.171 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.01 | 10 | 386.1 | 363.97 | 0.269 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.5 | 500 | 394.72 | 362.34 | 1.796 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.01 | 10 | 425.33 | 401.85 | 0.295 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.5 | 500 | 433.17 | 400.16 | 1.673 | none |
| ss_lowres_cold | vinpp=0.01 | 10 | 375.1 | 362.27 | 0.185 | none |
| ss_lowres_hot | vinpp=0.01 | 10 | 339.57 | 339.17 | 0.22 | none |
| ff_highres_cold | vinpp=0.01 | 10 | 395.91 | 362.43 | 0.402 | none |
| ff_highres_hot | vinpp=0.01 | 10 | 386.1 | 363.97 | 0.269 | none |
| ss_lowres_cold | vinpp=0.01 vos_pins=0.001 | 10 | 373.64 | 361.67 | 28.694 | none |
| ss_lowres_hot | vinpp=0.01 vos_pins=0.001 | 10 | 332.95 | 331.81 | 29.559 | none |
| ff_highres_cold | vinpp=0.01 vos_pins=0.001 | 10 | 394.64 | 362.36 | 31.652 | none |
| ff_highres_hot | vinpp=0.01 vos_pins=0.001 | 10 | 384.69 | 363.67 | 34.515 | none |

- row swing, met on the schematic: 339.571 mV (at least 300, at most 500) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 339.57 to 436.99
- row jitter, met on the schematic: 0.402 ps (at most 60) at ff_highres_cold vinpp=0.01; 4 values from 0.185 to 0.402
- row jitter_offset, met on the schematic: 34.515 ps (at most 60) at ff_highres_hot vinpp=0.01 vos_pins=0.001; 4 values from 28.694 to 34.515
- row swing_margin, met on the schematic: 339.571 mV (at least 320, at most 480) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 339.57 to 436.99
- row settled_margin, met on the schematic: 339.17 mV (at least 320, at most 480) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 339.17 to 401.85
- row overshoot, met on the schematic: 9.882 % (at most 12) at ss_lowres_hot vdd=1.71 vinpp=0.5; 16 values from 0.087 to 9.882

## cal

`signoff sim benches/crossings.toml cal --corner sf_cold,sf_hot,fs_cold,fs_hot -j 8 --out build/signoff/crossings.cal --samples 2`

| Corner | Conditions | offset_mv | final_code | residual_mv | cal_time_us | Outside a limit |
|---|---|---|---|---|---|---|
| sf_cold |  | -2.4108..-1.2187 | 28..30 | 0.10075..0.22449 | 1.3904..1.3904 | none |
| sf_hot |  | -2.3975..-1.4482 | 28..29 | 0.067469..0.078602 | 1.3904..1.3904 | none |
| fs_cold |  | -2.4691..-1.2165 | 28..30 | 0.094135..0.20798 | 1.3904..1.3904 | none |
| fs_hot |  | -2.448..-1.4339 | 28..29 | 0.07158..0.096137 | 1.3904 | none |

- row offset_trimmed, met on the schematic: 0.224493 mV (at most 1.5) at sf_cold sample 2; 8 values from 0.067469 to 0.22449
- row trim_code, met on the schematic: 28 (at least 1, at most 62) at sf_cold sample 1; 8 values from 28 to 30
- row cal_time, met on the schematic: 1.3904 us (at most 2) at sf_cold sample 2; 8 values from 1.3904 to 1.3904
- row trim_drift, met on the schematic: 0.443396 mV (at most 1) at sf_cold sample 2; 8 values from 0.07158 to 0.4434
