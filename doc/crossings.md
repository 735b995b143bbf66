# Crossings

Written by `make crossings` (scripts/crossings.tcl) from `signoff sim scripts/crossings.toml` on the schematic, once at each crossing of the specification's ranges that the locked corners leave out. The rf and tune benches run at their fixed codes (CAP 5, BIAS 7).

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

| Crossing | s21_db | nf_db | nf_lowest_bias_db | s11_max_db | mu_min | peak_error_pct |
|---|---|---|---|---|---|---|
| fast_hot_low | 12.767 | 1.902 | 2.534 | -10.057 | 1.090 | 6.528 |
| typ_passives_wcs | 16.492 | 1.581 | 2.086 | -16.255 | 1.129 | -0.597 |
| typ_passives_bcs | 13.439 | 1.617 | 2.123 | -10.648 | 1.090 | 6.637 |
| fast_res_wcs | 14.001 | 1.330 | 1.733 | -10.247 | 1.083 | 6.991 |

## mirror

| Crossing | mirror_ratio_min | mirror_ratio_max | mirror_spread_pct |
|---|---|---|---|
| fast_hot_low | 39.856 | 40.791 | 2.345 |
| typ_passives_wcs | 39.505 | 40.497 | 2.513 |
| typ_passives_bcs | 39.086 | 40.217 | 2.893 |
| fast_res_wcs | 39.362 | 40.265 | 2.293 |

