# Crossings

Written by `make crossings` (benches/crossings.py) from `signoff sim` runs of the project's own benches at the corners of benches/crossings.toml, which the locked corners do not hold: each process against the other resistor corner at -40 and 85 C, and the skewed processes sf and fs for the calibration with two mismatch draws (signoff runs no fewer). The trim DAC and the reference run at the resistor crossings, the start-up without mismatch draws. The netlists are those that signoff/dasla.toml simulates, so the core is extracted where it has a layout. A figure outside a limit of the specification is named in the last column.

## ac

`signoff sim benches/crossings.toml ac --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.ac`

| Corner | Conditions | gain_db | bw_ghz | ch1_peaking_db | ch2_peaking_db | pair_source_v | Outside a limit |
|---|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vicm=1.1 | 39.937 | 2.4562 | 1e-05 | 1e-05 | 0.28776 | none |
| ss_lowres_cold | vdd=1.71 vicm=1.3 | 40.026 | 2.6394 | 1e-05 | 2e-05 | 0.45891 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.1 | 40.709 | 2.4733 | 1e-05 | 1e-05 | 0.29326 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.3 | 40.808 | 2.6797 | 1e-05 | 1e-05 | 0.46484 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.1 | 34.626 | 2.2896 | 2e-05 | 1e-05 | 0.31209 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.3 | 34.736 | 2.4087 | 1e-05 | 1e-05 | 0.4815 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.1 | 35.401 | 2.3117 | 2e-05 | 1e-05 | 0.31753 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.3 | 35.529 | 2.4418 | 1e-05 | 2e-05 | 0.48746 | none |
| ff_highres_cold | vdd=1.71 vicm=1.1 | 47.779 | 2.1509 | 2e-05 | 2e-05 | 0.38992 | none |
| ff_highres_cold | vdd=1.71 vicm=1.3 | 47.77 | 2.2091 | 1e-05 | 2e-05 | 0.56352 | none |
| ff_highres_cold | vdd=1.89 vicm=1.1 | 48.528 | 2.1801 | 2e-05 | 1e-05 | 0.39843 | none |
| ff_highres_cold | vdd=1.89 vicm=1.3 | 48.541 | 2.242 | 2e-05 | 2e-05 | 0.57263 | none |
| ff_highres_hot | vdd=1.71 vicm=1.1 | 42.526 | 1.9625 | 2e-05 | 2e-05 | 0.41699 | none |
| ff_highres_hot | vdd=1.71 vicm=1.3 | 42.475 | 2.0134 | 2e-05 | 2e-05 | 0.59005 | none |
| ff_highres_hot | vdd=1.89 vicm=1.1 | 43.254 | 1.9892 | 3e-05 | 2e-05 | 0.42578 | none |
| ff_highres_hot | vdd=1.89 vicm=1.3 | 43.25 | 2.0421 | 2e-05 | 2e-05 | 0.59961 | none |

- row gain, met on the schematic: 34.6258 dB (at least 32) at ss_lowres_hot vdd=1.71 vicm=1.1; 16 values from 34.626 to 48.541
- row bandwidth, met on the schematic: 1.96246 GHz (at least 1.7) at ff_highres_hot vdd=1.71 vicm=1.1; 16 values from 1.9625 to 2.6797
- row ch1_stability, met on the schematic: 3e-05 dB (at most 1) at ff_highres_hot vdd=1.89 vicm=1.1; 16 values from 1e-05 to 3e-05
- row ch2_stability, met on the schematic: 2e-05 dB (at most 1) at ss_lowres_cold vdd=1.71 vicm=1.3; 16 values from 1e-05 to 2e-05

## prbs

`signoff sim benches/crossings.toml prbs --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.prbs`

| Corner | Conditions | vin_pins_mvpp | swing_mvpp | settled_mvpp | dj_pp_ps | Outside a limit |
|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vinpp=0.01 | 10 | 397.82 | 384.04 | 0.293 | none |
| ss_lowres_cold | vdd=1.71 vinpp=0.5 | 500 | 421.16 | 383.97 | 1.377 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.01 | 10 | 402.15 | 385.18 | 0.32 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.5 | 500 | 422.8 | 384.95 | 0.708 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.01 | 10 | 363.03 | 362.41 | 0.321 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.5 | 500 | 427.13 | 387.83 | 1.103 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.01 | 10 | 372.3 | 371.93 | 0.298 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.5 | 500 | 428.66 | 388.74 | 0.823 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.01 | 10 | 416.93 | 378.85 | 0.598 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.5 | 500 | 414.94 | 377.96 | 2.237 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.01 | 10 | 419.51 | 380.07 | 0.654 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.5 | 500 | 417.11 | 379.37 | 1.235 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.01 | 10 | 411.16 | 385.51 | 0.448 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.5 | 500 | 420.01 | 383.76 | 1.875 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.01 | 10 | 415.43 | 386.85 | 0.453 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.5 | 500 | 422 | 384.95 | 1.787 | none |
| ss_lowres_cold | vinpp=0.01 | 10 | 397.82 | 384.04 | 0.293 | none |
| ss_lowres_hot | vinpp=0.01 | 10 | 363.03 | 362.41 | 0.321 | none |
| ff_highres_cold | vinpp=0.01 | 10 | 416.93 | 378.85 | 0.598 | none |
| ff_highres_hot | vinpp=0.01 | 10 | 411.16 | 385.51 | 0.448 | none |
| ss_lowres_cold | vinpp=0.01 vos_pins=0.001 | 10 | 396.35 | 383.44 | 30.247 | none |
| ss_lowres_hot | vinpp=0.01 vos_pins=0.001 | 10 | 356.02 | 354.5 | 30.978 | none |
| ff_highres_cold | vinpp=0.01 vos_pins=0.001 | 10 | 415.53 | 378.84 | 32.876 | none |
| ff_highres_hot | vinpp=0.01 vos_pins=0.001 | 10 | 409.65 | 385.32 | 36.125 | none |

- row swing, met on the schematic: 363.026 mV (at least 300, at most 500) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 363.03 to 428.66
- row jitter, met on the schematic: 0.598 ps (at most 60) at ff_highres_cold vinpp=0.01; 4 values from 0.293 to 0.598
- row jitter_offset, met on the schematic: 36.125 ps (at most 60) at ff_highres_hot vinpp=0.01 vos_pins=0.001; 4 values from 30.247 to 36.125
- row swing_margin, met on the schematic: 363.026 mV (at least 320, at most 480) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 363.03 to 428.66
- row settled_margin, met on the schematic: 362.407 mV (at least 320, at most 480) at ss_lowres_hot vdd=1.71 vinpp=0.01; 16 values from 362.41 to 388.74
- row overshoot, met on the schematic: 10.378 % (at most 12) at ff_highres_cold vdd=1.89 vinpp=0.01; 16 values from 0.099 to 10.378

## cal

`signoff sim benches/crossings.toml cal --corner sf_cold,sf_hot,fs_cold,fs_hot -j 8 --out build/signoff/crossings.cal --samples 2`

| Corner | Conditions | offset_mv | final_code | residual_mv | cal_time_us | Outside a limit |
|---|---|---|---|---|---|---|
| sf_cold |  | -0.57725..-0.31114 | 31 | 0.042794..0.37577 | 1.3904..1.3904 | none |
| sf_hot |  | -0.3914..-0.27788 | 31 | 0.29978..0.36217 | 1.3904 | none |
| fs_cold |  | -0.5628..-0.31873 | 31 | 0.10148..0.41846 | 1.3904 | none |
| fs_hot |  | -0.39488..-0.29449 | 31 | 0.34323..0.38685 | 1.3904 | none |

- row offset_trimmed, met on the schematic: 0.418457 mV (at most 1.5) at fs_cold sample 2; 8 values from 0.042794 to 0.41846
- row trim_code, met on the schematic: 31 (at least 1, at most 62) at sf_cold sample 1; 8 values from 31 to 31
- row cal_time, met on the schematic: 1.3904 us (at most 2) at sf_cold sample 2; 8 values from 1.3904 to 1.3904
- row trim_drift, met on the schematic: 0.418457 mV (at most 1) at fs_hot sample 2; 8 values from 0.042794 to 0.41846

## dac

`signoff sim benches/crossings.toml dac --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.dac`

| Corner | Conditions | trim_step_mv | trim_step_supply_pct | trim_step_drift_pct | cal_shift_lsb | Outside a limit |
|---|---|---|---|---|---|---|
| ss_lowres_cold |  | 0.63536 | 0.90767 | 1.6753 | 0.49911 | none |
| ss_lowres_hot |  | 0.63201 | 1.0837 | -1.3675 | 0.49907 | none |
| ff_highres_cold |  | 0.61948 | 0.78259 | 3.4234 | 0.49981 | none |
| ff_highres_hot |  | 0.64694 | 1.1177 | -2.9878 | 0.49977 | none |

- row cal_half_lsb, met on the schematic: 0.499071 LSB (at least 0.4, at most 0.6) at ss_lowres_hot; 4 values from 0.49907 to 0.49981
- row trim_step_drift, met on the schematic: 3.42336 % (at least -3.5, at most 3.5) at ff_highres_cold; 4 values from -2.9878 to 3.4234
- row trim_step_supply, met on the schematic: 1.11773 % (at least -3.5, at most 3.5) at ff_highres_hot; 4 values from 0.78259 to 1.1177

## ref_loop

`signoff sim benches/crossings.toml ref_loop --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.ref_loop`

| Corner | Conditions | vsw_mv | ref_pm_deg | ref_operating_points | Outside a limit |
|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 | 190.83 | 78.247 | 1 | none |
| ss_lowres_cold | vdd=1.89 | 191.32 | 78.732 | 1 | none |
| ss_lowres_hot | vdd=1.71 | 192.31 | 80.883 | 1 | none |
| ss_lowres_hot | vdd=1.89 | 192.76 | 80.947 | 1 | none |
| ff_highres_cold | vdd=1.71 | 187.88 | 79.402 | 1 | none |
| ff_highres_cold | vdd=1.89 | 188.63 | 79.412 | 1 | none |
| ff_highres_hot | vdd=1.71 | 190.38 | 81.652 | 1 | none |
| ff_highres_hot | vdd=1.89 | 191.02 | 81.639 | 1 | none |

- row ref_loop_stability, met on the schematic: 78.2466 deg (at least 60) at ss_lowres_cold vdd=1.71; 8 values from 78.247 to 81.652
- row ref_operating_points, met on the schematic: 1 (at least 1, at most 1) at ss_lowres_cold vdd=1.71; 8 values from 1 to 1

## startup

`signoff sim benches/crossings.toml startup --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.startup --samples 0`

| Corner | Conditions | startup_us | vsw_dc_mv | taps_dc_mv | Outside a limit |
|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 | 1.6914 | 190.83 | 71.394 | none |
| ss_lowres_cold | vdd=1.89 | 1.4511 | 191.32 | 71.52 | none |
| ss_lowres_hot | vdd=1.71 | 1.3818 | 192.31 | 71.678 | none |
| ss_lowres_hot | vdd=1.89 | 1.2942 | 192.76 | 71.905 | none |
| ff_highres_cold | vdd=1.71 | 1.3842 | 187.88 | 71.805 | none |
| ff_highres_cold | vdd=1.89 | 1.3648 | 188.63 | 72.058 | none |
| ff_highres_hot | vdd=1.71 | 1.304 | 190.38 | 72.47 | none |
| ff_highres_hot | vdd=1.89 | 1.2041 | 191.02 | 72.818 | none |

- row ref_start_from_off, met on the schematic: 1.66438 us (at most 5) at ss_lowres_cold vdd=1.71; 8 values from 1.1555 to 1.6644
- row ref_startup, met on the schematic: 1.69141 us (at most 5) at ss_lowres_cold vdd=1.71; 8 values from 1.2041 to 1.6914
