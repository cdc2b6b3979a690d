# Crossings

Written by `make crossings` (benches/crossings.py) from `signoff sim` runs of the project's own benches at the corners of benches/crossings.toml, which the locked corners do not hold: each process against the other resistor corner at -40 and 85 C, and the skewed processes sf and fs for the calibration with two mismatch draws (signoff runs no fewer). The netlists are those that signoff/dasla.toml simulates, so the core is extracted where it has a layout. A figure outside a limit of the specification is named in the last column.

## ac

`signoff sim benches/crossings.toml ac --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.ac`

| Corner | Conditions | gain_db | bw_ghz | ch1_peaking_db | ch2_peaking_db | pair_source_v | Outside a limit |
|---|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vicm=1.1 | 39.151 | 2.6796 | 1e-05 | 1e-05 | 0.28758 | none |
| ss_lowres_cold | vdd=1.71 vicm=1.3 | 39.24 | 2.8565 | 1e-05 | 1e-05 | 0.45866 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.1 | 40.124 | 2.6996 | 1e-05 | 1e-05 | 0.29297 | none |
| ss_lowres_cold | vdd=1.89 vicm=1.3 | 40.222 | 2.8986 | 1e-05 | 1e-05 | 0.46446 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.1 | 37.13 | 2.3975 | 1e-05 | 1e-05 | 0.30845 | none |
| ss_lowres_hot | vdd=1.71 vicm=1.3 | 37.242 | 2.5013 | 1e-05 | 1e-05 | 0.4772 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.1 | 38.166 | 2.4324 | 1e-05 | 2e-05 | 0.31371 | none |
| ss_lowres_hot | vdd=1.89 vicm=1.3 | 38.3 | 2.5474 | 1e-05 | 1e-05 | 0.48299 | none |
| ff_highres_cold | vdd=1.71 vicm=1.1 | 46.004 | 2.3748 | 2e-05 | 2e-05 | 0.39126 | none |
| ff_highres_cold | vdd=1.71 vicm=1.3 | 46.011 | 2.4331 | 1e-05 | 2e-05 | 0.56503 | none |
| ff_highres_cold | vdd=1.89 vicm=1.1 | 46.954 | 2.4054 | 1e-05 | 1e-05 | 0.39969 | none |
| ff_highres_cold | vdd=1.89 vicm=1.3 | 46.98 | 2.4674 | 1e-05 | 1e-05 | 0.57404 | none |
| ff_highres_hot | vdd=1.71 vicm=1.1 | 44.044 | 2.0959 | 2e-05 | 2e-05 | 0.41379 | none |
| ff_highres_hot | vdd=1.71 vicm=1.3 | 44.011 | 2.1432 | 2e-05 | 2e-05 | 0.58676 | none |
| ff_highres_hot | vdd=1.89 vicm=1.1 | 44.931 | 2.1268 | 2e-05 | 2e-05 | 0.42244 | none |
| ff_highres_hot | vdd=1.89 vicm=1.3 | 44.948 | 2.1771 | 2e-05 | 2e-05 | 0.59618 | none |

- row gain, met on the schematic: 37.1296 dB (at least 32) at ss_lowres_hot vdd=1.71 vicm=1.1; 16 values from 37.13 to 46.98
- row bandwidth, met on the schematic: 2.09593 GHz (at least 1.7) at ff_highres_hot vdd=1.71 vicm=1.1; 16 values from 2.0959 to 2.8986
- row ch1_stability, met on the schematic: 2e-05 dB (at most 1) at ff_highres_cold vdd=1.71 vicm=1.1; 16 values from 1e-05 to 2e-05
- row ch2_stability, met on the schematic: 2e-05 dB (at most 1) at ss_lowres_hot vdd=1.89 vicm=1.1; 16 values from 1e-05 to 2e-05

## prbs

`signoff sim benches/crossings.toml prbs --corner ss_lowres_cold,ss_lowres_hot,ff_highres_cold,ff_highres_hot -j 8 --out build/signoff/crossings.prbs`

| Corner | Conditions | vin_pins_mvpp | swing_mvpp | settled_mvpp | dj_pp_ps | Outside a limit |
|---|---|---|---|---|---|---|
| ss_lowres_cold | vdd=1.71 vinpp=0.01 | 10 | 310.32 | 291.69 | 0.252 | none |
| ss_lowres_cold | vdd=1.71 vinpp=0.5 | 500 | 332.09 | 291.63 | 1.34 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.01 | 10 | 325.46 | 304.21 | 0.303 | none |
| ss_lowres_cold | vdd=1.89 vinpp=0.5 | 500 | 344.62 | 304.12 | 0.743 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.01 | 10 | 393.85 | 387.63 | 0.38 | none |
| ss_lowres_hot | vdd=1.71 vinpp=0.5 | 500 | 435.8 | 394.02 | 1.562 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.01 | 10 | 410.85 | 404.48 | 0.322 | none |
| ss_lowres_hot | vdd=1.89 vinpp=0.5 | 500 | 447.13 | 407.82 | 1.234 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.01 | 10 | 349.65 | 317.63 | 0.477 | none |
| ff_highres_cold | vdd=1.71 vinpp=0.5 | 500 | 353.64 | 317.09 | 1.519 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.01 | 10 | 363.21 | 330.48 | 0.56 | none |
| ff_highres_cold | vdd=1.89 vinpp=0.5 | 500 | 366.48 | 330.13 | 1.423 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.01 | 10 | 455.76 | 430.2 | 0.437 | none |
| ff_highres_hot | vdd=1.71 vinpp=0.5 | 500 | 458.2 | 428.47 | 2.475 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.01 | 10 | 472.03 | 444.78 | 0.442 | none |
| ff_highres_hot | vdd=1.89 vinpp=0.5 | 500 | 472.35 | 443.06 | 2.161 | none |
| ss_lowres_cold | vinpp=0.01 | 10 | 310.32 | 291.69 | 0.252 | none |
| ss_lowres_hot | vinpp=0.01 | 10 | 393.85 | 387.63 | 0.38 | none |
| ff_highres_cold | vinpp=0.01 | 10 | 349.65 | 317.63 | 0.477 | none |
| ff_highres_hot | vinpp=0.01 | 10 | 455.76 | 430.2 | 0.437 | none |

- row swing, met on the schematic: 310.321 mV (at least 300, at most 500) at ss_lowres_cold vdd=1.71 vinpp=0.01; 16 values from 310.32 to 472.35
- row jitter, met on the schematic: 0.477 ps (at most 60) at ff_highres_cold vinpp=0.01; 4 values from 0.252 to 0.477

## cal

`signoff sim benches/crossings.toml cal --corner sf_cold,sf_hot,fs_cold,fs_hot -j 8 --out build/signoff/crossings.cal --samples 2`

| Corner | Conditions | offset_mv | final_code | residual_mv | cal_time_us | Outside a limit |
|---|---|---|---|---|---|---|
| sf_cold |  | -0.90614..-0.42558 | 30..31 | 0.12757..0.16191 | 1.3904..1.3904 | none |
| sf_hot |  | -1.1642..-0.75677 | 30..31 | 0.071481..0.12209 | 1.3904..1.3904 | none |
| fs_cold |  | -0.903..-0.3859 | 30..31 | 0.15584..0.16515 | 1.3904..1.3904 | none |
| fs_hot |  | -1.0987..-0.71187 | 30..31 | 0.07736..0.13106 | 1.3904..1.3904 | none |

- row offset_trimmed, met on the schematic: 0.165147 mV (at most 1.5) at fs_cold sample 1; 8 values from 0.071481 to 0.16515
- row trim_code, met on the schematic: 30 (at least 1, at most 62) at sf_cold sample 2; 8 values from 30 to 31
- row cal_time, met on the schematic: 1.39041 us (at most 2) at fs_cold sample 1; 8 values from 1.3904 to 1.3904
