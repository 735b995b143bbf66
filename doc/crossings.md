# Crossings

Written by `make crossings` (scripts/crossings.tcl) from `signoff sim scripts/crossings.toml`, with every block extracted, once at each crossing of the specification's ranges that the locked corners leave out. The rf bench trims the model at the tester condition for the crossing's process and passives (70 C, 1.08 V) and judges the extracted blocks at the crossing with the picked codes.

| Crossing | Process | VDD | Temp | res | cap |
|---|---|---|---|---|---|
| fast_hot_low | ff | 1.08 | 70 | bcs | bcs |
| typ_passives_wcs | tt | 1.2 | 27 | wcs | wcs |
| typ_passives_bcs | tt | 1.2 | 27 | bcs | bcs |
| fast_res_wcs | ff | 1.32 | -20 | wcs | bcs |

## tune

| Crossing | f_high_ghz | f_low_ghz |
|---|---|---|
| fast_hot_low | 1.957 | 1.344 |
| typ_passives_wcs | 1.864 | 1.231 |
| typ_passives_bcs | 1.959 | 1.345 |
| fast_res_wcs | 1.969 | 1.346 |

## rf

| Crossing | cap_code | bias_code | s21_db | nf_db | nf_lowest_bias_db | s11_max_db | mu_min | peak_error_pct | model_error_db | trim_error_db | tester_trim_error_db | detector_reading |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 6 | 3 | 14.228 | 2.171 | 2.533 | -12.831 | 1.115 | 0.446 | 0.162 | 0.004 | 0.006 | 0.102 |
| typ_passives_wcs | 4 | 3 | 15.187 | 1.819 | 2.109 | -14.302 | 1.157 | -0.737 | 0.136 | 0.094 | 0.004 | 0.172 |
| typ_passives_bcs | 6 | 3 | 15.091 | 1.832 | 2.117 | -14.086 | 1.114 | 0.526 | 0.132 | 0.009 | 0.003 | 0.166 |
| fast_res_wcs | 6 | 3 | 16.041 | 1.5 | 1.726 | -13.507 | 1.108 | 0.842 | 0.09 | 0.01 | 0.007 | 0.261 |

## mirror

| Crossing | mirror_ratio_min | mirror_ratio_max | mirror_spread_pct |
|---|---|---|---|
| fast_hot_low | 39.856 | 40.791 | 2.345 |
| typ_passives_wcs | 39.505 | 40.497 | 2.513 |
| typ_passives_bcs | 39.086 | 40.217 | 2.893 |
| fast_res_wcs | 39.362 | 40.265 | 2.293 |

Every row of signoff/gnss_lna.toml that these benches print is met at every crossing.
