# Crossings

Written by `make crossings` (scripts/crossings.tcl) from `signoff sim scripts/crossings.toml`, with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics, once at each crossing of the specification's ranges that the locked corners leave out. The rf bench runs at its fixed codes (CAP 4, BIAS 7) and again at the crossing's own code of peak gain.

| Crossing | Process | VDD | Temp | res | cap |
|---|---|---|---|---|---|
| fast_hot_low | ff | 1.08 | 70 | bcs | bcs |
| typ_passives_wcs | tt | 1.2 | 27 | wcs | wcs |
| typ_passives_bcs | tt | 1.2 | 27 | bcs | bcs |
| fast_res_wcs | ff | 1.32 | -20 | wcs | bcs |

## tune

| Crossing | f_high_ghz | f_low_ghz |
|---|---|---|
| fast_hot_low | 1.961 | 1.345 |
| typ_passives_wcs | 1.865 | 1.231 |
| typ_passives_bcs | 1.964 | 1.345 |
| fast_res_wcs | 1.972 | 1.346 |

## rf

| Crossing | s21_db | nf_db | nf_lowest_bias_db | s11_max_db | mu_min | peak_error_pct |
|---|---|---|---|---|---|---|
| fast_hot_low | 12.393 | 1.921 | 2.562 | -10.051 | 1.103 | 6.443 |
| typ_passives_wcs | 16.039 | 1.593 | 2.103 | -16.107 | 1.147 | -0.663 |
| typ_passives_bcs | 13.071 | 1.633 | 2.147 | -10.653 | 1.102 | 6.548 |
| fast_res_wcs | 13.644 | 1.343 | 1.752 | -10.297 | 1.094 | 6.886 |

## mirror

| Crossing | mirror_ratio_min | mirror_ratio_max | mirror_spread_pct |
|---|---|---|---|
| fast_hot_low | 39.856 | 40.791 | 2.345 |
| typ_passives_wcs | 39.505 | 40.497 | 2.513 |
| typ_passives_bcs | 39.086 | 40.217 | 2.893 |
| fast_res_wcs | 39.362 | 40.265 | 2.293 |

## rf at the code of peak gain

The same bench at BIAS 7 and the CAP code, from 3 to 8, with the largest S21 at 1.6 GHz.

| Crossing | CAP | s21_db | nf_db | s11_max_db | mu_min | peak_error_pct |
|---|---|---|---|---|---|---|
| fast_hot_low | 6 | 15.118 | 1.897 | -14.005 | 1.103 | 0.629 |
| typ_passives_wcs | 4 | 16.039 | 1.593 | -16.107 | 1.147 | -0.663 |
| typ_passives_bcs | 6 | 15.917 | 1.610 | -15.063 | 1.102 | 0.709 |
| fast_res_wcs | 6 | 16.767 | 1.324 | -14.389 | 1.094 | 0.962 |
