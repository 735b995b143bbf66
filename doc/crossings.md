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
| fast_hot_low | 2.022 | 1.337 |
| typ_passives_wcs | 1.907 | 1.220 |
| typ_passives_bcs | 2.026 | 1.338 |
| fast_res_wcs | 2.034 | 1.339 |

## rf

| Crossing | s21_db | nf_db | nf_lowest_bias_db | s11_max_db | mu_min | peak_error_pct |
|---|---|---|---|---|---|---|
| fast_hot_low | 13.406 | 1.936 | 2.567 | -13.305 | 1.071 | 5.185 |
| typ_passives_wcs | 15.111 | 1.681 | 2.200 | -21.000 | 1.101 | -2.720 |
| typ_passives_bcs | 14.120 | 1.648 | 2.132 | -14.031 | 1.071 | 5.357 |
| fast_res_wcs | 14.582 | 1.371 | 1.752 | -12.477 | 1.065 | 5.704 |

## mirror

| Crossing | mirror_ratio_min | mirror_ratio_max | mirror_spread_pct |
|---|---|---|---|
| fast_hot_low | 43.536 | 47.901 | 10.027 |
| typ_passives_wcs | 42.829 | 45.968 | 7.331 |
| typ_passives_bcs | 42.569 | 46.291 | 8.742 |
| fast_res_wcs | 42.607 | 45.383 | 6.515 |

