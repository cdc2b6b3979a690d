# Crossings

Written by `make crossings` (benches/crossings.py) from `signoff sim` runs of the project's own benches at the corners of benches/crossings.toml, which the locked corners do not hold: each process against the other resistor corner at -40 and 85 C, and the skewed processes sf and fs for the calibration with two mismatch draws (signoff runs no fewer). The trim DAC and the reference run at the resistor crossings, the start-up without mismatch draws. The netlists are those that signoff/dasla.toml simulates, so the core is extracted where it has a layout. A figure outside a limit of the specification is named in the last column.

## ac

`signoff sim benches/crossings.toml ac --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.ac`

| Corner | Conditions | gain_db | bw_ghz | ch1_peaking_db | ch2_peaking_db | pair_source_v | Outside a limit |
|---|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vicm=1.1 | 39.621 | 2.6086 | 1e-05 | 1e-05 | 0.2871 | none |
| ss_lowres_cold | vdd=1.71 vicm=1.3 | 39.709 | 2.7728 | 1e-05 | 1e-05 | 0.45815 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.1 | 40.39 | 2.6353 | 1e-05 | 1e-05 | 0.29259 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.3 | 40.486 | 2.8201 | 0 | 1e-05 | 0.46405 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.1 | 34.358 | 2.4289 | 1e-05 | 1e-05 | 0.31149 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.3 | 34.467 | 2.5349 | 1e-05 | 1e-05 | 0.48067 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.1 | 35.131 | 2.4577 | 1e-05 | 1e-05 | 0.3169 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.3 | 35.258 | 2.5737 | 1e-05 | 1e-05 | 0.48661 | none |
| ff_highres_cold | vdd=1.71 vicm=1.1 | 47.291 | 2.2584 | 1e-05 | 1e-05 | 0.3893 | none |
| ff_highres_cold | vdd=1.71 vicm=1.3 | 47.289 | 2.3113 | 1e-05 | 2e-05 | 0.56296 | none |
| ff_highres_cold | vdd=1.89 vicm=1.1 | 48.037 | 2.291 | 1e-05 | 2e-05 | 0.39779 | none |
| ff_highres_cold | vdd=1.89 vicm=1.3 | 48.056 | 2.3472 | 1e-05 | 2e-05 | 0.57204 | none |
| ff_highres_hot | vdd=1.71 vicm=1.1 | 42.128 | 2.0638 | 2e-05 | 2e-05 | 0.41612 | none |
| ff_highres_hot | vdd=1.71 vicm=1.3 | 42.087 | 2.1096 | 2e-05 | 2e-05 | 0.58925 | none |
| ff_highres_hot | vdd=1.89 vicm=1.1 | 42.85 | 2.0939 | 2e-05 | 2e-05 | 0.42486 | none |
| ff_highres_hot | vdd=1.89 vicm=1.3 | 42.853 | 2.1414 | 2e-05 | 2e-05 | 0.59875 | none |

- row gain, met on the schematic: 34.3584 dB (at least 32) at ss_lowres_hot vdd=1.71 vicm=1.1; 16 values from 34.358 to 48.056
- row bandwidth, met on the schematic: 2.06379 GHz (at least 1.7) at ff_highres_hot vdd=1.71 vicm=1.1; 16 values from 2.0638 to 2.8201
- row ch1_stability, met on the schematic: 2e-05 dB (at most 1) at ff_highres_hot vdd=1.71 vicm=1.1; 16 values from 0 to 2e-05
- row ch2_stability, met on the schematic: 2e-05 dB (at most 1) at ff_highres_cold vdd=1.71 vicm=1.3; 16 values from 1e-05 to 2e-05

## prbs

`signoff sim benches/crossings.toml prbs --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.prbs`

| Corner | Conditions | vin_pins_mvpp | swing_mvpp | settled_mvpp | dj_pp_ps | Outside a limit |
|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vinpp=0.01 | 10 | 395.41 | 383.75 | 0.195 | none |
| ss_lowres_cold | vdd=1.71 vinpp=0.5 | 500 | 417.62 | 383.81 | 1.238 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.01 | 10 | 399.41 | 384.94 | 0.214 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.5 | 500 | 419.2 | 384.82 | 0.698 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.01 | 10 | 360.18 | 359.62 | 0.243 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.5 | 500 | 423.47 | 387.69 | 1.091 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.01 | 10 | 370.15 | 369.84 | 0.223 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.5 | 500 | 424.13 | 388.64 | 0.749 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.01 | 10 | 410.14 | 378.04 | 0.414 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.5 | 500 | 409.82 | 377.12 | 2.071 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.01 | 10 | 412.28 | 379.35 | 0.455 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.5 | 500 | 411.15 | 378.6 | 1.195 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.01 | 10 | 405.46 | 384.38 | 0.289 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.5 | 500 | 415.12 | 382.98 | 1.876 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.01 | 10 | 409.12 | 385.81 | 0.29 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.5 | 500 | 416.83 | 384.26 | 1.701 | none |
| ss_lowres_cold | vinpp=0.01 | 10 | 395.41 | 383.75 | 0.195 | none |
| ss_lowres_hot | vinpp=0.01 | 10 | 360.18 | 359.62 | 0.243 | none |
| ff_highres_cold | vinpp=0.01 | 10 | 410.14 | 378.04 | 0.414 | none |
| ff_highres_hot | vinpp=0.01 | 10 | 405.46 | 384.38 | 0.289 | none |
| ss_lowres_cold | vinpp=0.01 vos_pins=0.001 | 10 | 393.87 | 383.04 | 28.752 | none |
| ss_lowres_hot | vinpp=0.01 vos_pins=0.001 | 10 | 352.6 | 351.57 | 29.634 | none |
| ff_highres_cold | vinpp=0.01 vos_pins=0.001 | 10 | 408.87 | 377.99 | 31.704 | none |
| ff_highres_hot | vinpp=0.01 vos_pins=0.001 | 10 | 404.07 | 384.15 | 34.598 | none |

- row swing, met on the schematic: 360.181 mV (at least 300, at most 500) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 360.18 to 424.13
- row jitter, met on the schematic: 0.414 ps (at most 60) at ff_highres_cold vinpp=0.01; 4 values from 0.195 to 0.414
- row jitter_offset, met on the schematic: 34.598 ps (at most 60) at ff_highres_hot vinpp=0.01 vos_pins=0.001; 4 values from 28.752 to 34.598
- row swing_margin, met on the schematic: 360.181 mV (at least 320, at most 480) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 360.18 to 424.13
- row settled_margin, met on the schematic: 359.618 mV (at least 320, at most 480) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 359.62 to 388.64
- row overshoot, met on the schematic: 9.23 % (at most 12) at ss_lowres_hot vdd=1.71 vinpp=0.5; 16 values from 0.086 to 9.23

## cal

`signoff sim benches/crossings.toml cal --corner sf_cold,sf_hot,fs_cold,fs_hot -j 8 --out build/signoff/crossings.cal --samples 2`

| Corner | Conditions | offset_mv | final_code | residual_mv | cal_time_us | Outside a limit |
|---|---|---|---|---|---|---|
| sf_cold |  | -4.3072..-3.3124 | 26..27 | 0.094579..0.16056 | 1.3904..1.3904 | none |
| sf_hot |  | -4.4144..-3.3192 | 26..27 | 0.12084..0.21115 | 1.3904 | none |
| fs_cold |  | -4.3378..-3.3572 | 26..27 | 0.049714..0.17344 | 1.3904..1.3904 | none |
| fs_hot |  | -4.4573..-3.3645 | 26..27 | 0.043325..0.25179 | 1.3904 | none |

- row offset_trimmed, met on the schematic: 0.251794 mV (at most 1.5) at fs_hot sample 1; 8 values from 0.043325 to 0.25179
- row trim_code, met on the schematic: 26 (at least 1, at most 62) at sf_cold sample 1; 8 values from 26 to 27
- row cal_time, met on the schematic: 1.3904 us (at most 2) at sf_cold sample 1; 8 values from 1.3904 to 1.3904
- row trim_drift, met on the schematic: 0.251794 mV (at most 1) at fs_cold sample 1; 8 values from 0.043325 to 0.25179

## dac

`signoff sim benches/crossings.toml dac --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.dac`

| Corner | Conditions | trim_step_mv | trim_step_supply_pct | trim_step_drift_pct | cal_shift_lsb | Outside a limit |
|---|---|---|---|---|---|---|
| ss_lowres_cold |  | 0.6466 | 0.98439 | 1.6095 | 0.49911 | none |
| ss_lowres_hot |  | 0.64291 | 1.1308 | -1.2874 | 0.49907 | none |
| ff_highres_cold |  | 0.64908 | 0.81746 | 2.4615 | 0.49981 | none |
| ff_highres_hot |  | 0.67169 | 1.1484 | -2.0838 | 0.49976 | none |

- row cal_half_lsb, met on the schematic: 0.499073 LSB (at least 0.4, at most 0.6) at ss_lowres_hot; 4 values from 0.49907 to 0.49981
- row trim_step_drift, met on the schematic: 2.46148 % (at least -3.5, at most 3.5) at ff_highres_cold; 4 values from -2.0838 to 2.4615
- row trim_step_supply, met on the schematic: 1.14844 % (at least -3.5, at most 3.5) at ff_highres_hot; 4 values from 0.81746 to 1.1484

## ref_loop

`signoff sim benches/crossings.toml ref_loop --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.ref_loop`

| Corner | Conditions | vsw_mv | ref_pm_deg | ref_operating_points | Outside a limit |
|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 | 190.84 | 76.117 | 1 | none |
| ss_lowres_cold | vdd=1.89 | 191.33 | 76.679 | 1 | none |
| ss_lowres_hot | vdd=1.71 | 192.31 | 79.174 | 1 | none |
| ss_lowres_hot | vdd=1.89 | 192.77 | 79.25 | 1 | none |
| ff_highres_cold | vdd=1.71 | 187.89 | 77.53 | 1 | none |
| ff_highres_cold | vdd=1.89 | 188.65 | 77.526 | 1 | none |
| ff_highres_hot | vdd=1.71 | 190.39 | 80.096 | 1 | none |
| ff_highres_hot | vdd=1.89 | 191.04 | 80.077 | 1 | none |

- row ref_loop_stability, met on the schematic: 76.1167 deg (at least 60) at ss_lowres_cold vdd=1.71; 8 values from 76.117 to 80.096
- row ref_operating_points, met on the schematic: 1 (at least 1, at most 1) at ss_lowres_cold vdd=1.71; 8 values from 1 to 1

## startup

`signoff sim benches/crossings.toml startup --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.startup --samples 0`

| Corner | Conditions | startup_us | vsw_dc_mv | taps_dc_mv | Outside a limit |
|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 | 1.5827 | 190.84 | 71.395 | none |
| ss_lowres_cold | vdd=1.89 | 0.96784 | 191.33 | 71.523 | none |
| ss_lowres_hot | vdd=1.71 | 0.99344 | 192.31 | 71.68 | none |
| ss_lowres_hot | vdd=1.89 | 1.1315 | 192.77 | 71.909 | none |
| ff_highres_cold | vdd=1.71 | 1.3421 | 187.89 | 71.808 | none |
| ff_highres_cold | vdd=1.89 | 1.2321 | 188.65 | 72.066 | none |
| ff_highres_hot | vdd=1.71 | 1.1331 | 190.39 | 72.475 | none |
| ff_highres_hot | vdd=1.89 | 0.99201 | 191.04 | 72.827 | none |

- row ref_startup, met on the schematic: 1.58273 us (at most 5) at ss_lowres_cold vdd=1.71; 8 values from 0.96784 to 1.5827
