# Crossings

Written by `make crossings` (scripts/crossings.tcl) from `signoff sim scripts/crossings.toml`, with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics, once at each crossing of the specification's ranges that the locked corners leave out. The rf bench trims the model at the tester condition for the crossing's process and passives (70 C, 1.08 V) and judges the extracted blocks at the crossing with the picked codes.

| Crossing | Process | VDD | Temp | res | cap |
|---|---|---|---|---|---|
| fast_hot_low | ff | 1.08 | 70 | bcs | bcs |
| typ_passives_wcs | tt | 1.2 | 27 | wcs | wcs |
| typ_passives_bcs | tt | 1.2 | 27 | bcs | bcs |
| fast_res_wcs | ff | 1.32 | -20 | wcs | bcs |

## tune

| Crossing | f_high_ghz | f_low_ghz |
|---|---|---|
| fast_hot_low | 1.962 | 1.345 |
| typ_passives_wcs | 1.866 | 1.231 |
| typ_passives_bcs | 1.965 | 1.346 |
| fast_res_wcs | 1.973 | 1.347 |

## rf

| Crossing | cap_code | bias_code | s21_db | nf_db | nf_lowest_bias_db | s11_max_db | mu_min | peak_error_pct | model_error_db | trim_error_db |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 6 | 3 | 14.203 | 2.167 | 2.528 | -12.82 | 1.109 | 0.611 | 0.158 | 0.169 |
| typ_passives_wcs | 4 | 3 | 15.183 | 1.815 | 2.104 | -14.357 | 1.154 | -0.675 | 0.134 | 0.05 |
| typ_passives_bcs | 6 | 3 | 15.063 | 1.828 | 2.113 | -14.0 | 1.11 | 0.706 | 0.128 | 0.036 |
| fast_res_wcs | 6 | 3 | 15.973 | 1.499 | 1.724 | -13.383 | 1.101 | 0.957 | 0.065 | 0.159 |

## mirror

| Crossing | mirror_ratio_min | mirror_ratio_max | mirror_spread_pct |
|---|---|---|---|
| fast_hot_low | 39.856 | 40.791 | 2.345 |
| typ_passives_wcs | 39.505 | 40.497 | 2.513 |
| typ_passives_bcs | 39.086 | 40.217 | 2.893 |
| fast_res_wcs | 39.362 | 40.265 | 2.293 |

