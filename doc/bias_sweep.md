# Gain against bias code at the tester condition

Written by `make bias-sweep` (scripts/bias_sweep.tcl) from `signoff sim signoff/gnss_lna.toml rf` on the schematic, at 1.08 V and 70 C, with each process's own passives (wcs for ss, typical for tt, bcs for ff). Supply current is taken at the operating point with the detector on.

## ss

CAP 4, the code of peak gain at BIAS 0. The first code at 14 dB or more is 2.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.23 |  | 3.68 | 2.49 |
| 1 | 13.66 | 0.43 | 3.75 | 2.35 |
| 2 | 14.03 | 0.37 | 3.82 | 2.24 |
| 3 | 14.36 | 0.32 | 3.89 | 2.14 |
| 4 | 14.64 | 0.29 | 3.97 | 2.06 |
| 5 | 14.90 | 0.25 | 4.04 | 1.99 |
| 6 | 15.13 | 0.23 | 4.11 | 1.93 |
| 7 | 15.33 | 0.21 | 4.18 | 1.88 |

## tt

CAP 5, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 12.97 |  | 3.91 | 2.54 |
| 1 | 13.40 | 0.43 | 3.98 | 2.40 |
| 2 | 13.78 | 0.38 | 4.05 | 2.28 |
| 3 | 14.11 | 0.33 | 4.12 | 2.19 |
| 4 | 14.40 | 0.29 | 4.19 | 2.10 |
| 5 | 14.66 | 0.26 | 4.26 | 2.03 |
| 6 | 14.89 | 0.23 | 4.33 | 1.97 |
| 7 | 15.11 | 0.21 | 4.40 | 1.91 |

## ff

CAP 7, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.09 |  | 4.15 | 2.58 |
| 1 | 13.52 | 0.42 | 4.23 | 2.44 |
| 2 | 13.88 | 0.37 | 4.30 | 2.32 |
| 3 | 14.20 | 0.32 | 4.37 | 2.22 |
| 4 | 14.49 | 0.29 | 4.44 | 2.14 |
| 5 | 14.74 | 0.25 | 4.51 | 2.07 |
| 6 | 14.98 | 0.23 | 4.58 | 2.00 |
| 7 | 15.19 | 0.21 | 4.65 | 1.95 |
