# Gain against bias code at the tester condition

Written by `make bias-sweep` (scripts/bias_sweep.tcl) from `signoff sim signoff/gnss_lna.toml rf` on the schematic, at 1.08 V and 70 C, with each process's own passives (wcs for ss, typical for tt, bcs for ff). Supply current is taken at the operating point with the detector on.

## ss

CAP 4, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.21 |  | 3.10 | 2.48 |
| 1 | 13.62 | 0.41 | 3.20 | 2.34 |
| 2 | 13.97 | 0.35 | 3.30 | 2.23 |
| 3 | 14.28 | 0.31 | 3.40 | 2.13 |
| 4 | 14.54 | 0.27 | 3.50 | 2.05 |
| 5 | 14.79 | 0.24 | 3.60 | 1.98 |
| 6 | 15.00 | 0.21 | 3.69 | 1.92 |
| 7 | 15.20 | 0.2 | 3.79 | 1.87 |

## tt

CAP 5, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.14 |  | 3.26 | 2.53 |
| 1 | 13.56 | 0.42 | 3.36 | 2.39 |
| 2 | 13.92 | 0.36 | 3.46 | 2.27 |
| 3 | 14.23 | 0.31 | 3.56 | 2.17 |
| 4 | 14.50 | 0.27 | 3.66 | 2.08 |
| 5 | 14.74 | 0.24 | 3.76 | 2.01 |
| 6 | 14.96 | 0.22 | 3.86 | 1.95 |
| 7 | 15.16 | 0.2 | 3.96 | 1.89 |

## ff

CAP 6, the code of peak gain at BIAS 0. The first code at 14 dB or more is 2.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.30 |  | 3.44 | 2.53 |
| 1 | 13.71 | 0.41 | 3.54 | 2.39 |
| 2 | 14.06 | 0.35 | 3.64 | 2.27 |
| 3 | 14.36 | 0.3 | 3.74 | 2.17 |
| 4 | 14.63 | 0.27 | 3.84 | 2.09 |
| 5 | 14.86 | 0.23 | 3.94 | 2.02 |
| 6 | 15.07 | 0.21 | 4.04 | 1.96 |
| 7 | 15.26 | 0.19 | 4.14 | 1.90 |
