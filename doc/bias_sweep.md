# Gain against bias code at the tester condition

Written by `make bias-sweep` (scripts/bias_sweep.tcl) from `signoff sim signoff/gnss_lna.toml rf` on the schematic, at 1.08 V and 70 C, with each process's own passives (wcs for ss, typical for tt, bcs for ff). Supply current is taken at the operating point with the detector on.

## ss

CAP 4, the code of peak gain at BIAS 0. The first code at 14 dB or more is 1.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.68 |  | 3.10 | 2.43 |
| 1 | 14.09 | 0.41 | 3.20 | 2.30 |
| 2 | 14.44 | 0.35 | 3.30 | 2.19 |
| 3 | 14.74 | 0.3 | 3.40 | 2.09 |
| 4 | 15.01 | 0.27 | 3.50 | 2.01 |
| 5 | 15.25 | 0.24 | 3.60 | 1.95 |
| 6 | 15.46 | 0.21 | 3.69 | 1.89 |
| 7 | 15.65 | 0.19 | 3.79 | 1.83 |

## tt

CAP 5, the code of peak gain at BIAS 0. The first code at 14 dB or more is 2.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.51 |  | 3.26 | 2.50 |
| 1 | 13.92 | 0.42 | 3.36 | 2.35 |
| 2 | 14.28 | 0.36 | 3.46 | 2.24 |
| 3 | 14.59 | 0.31 | 3.56 | 2.14 |
| 4 | 14.86 | 0.27 | 3.66 | 2.06 |
| 5 | 15.10 | 0.24 | 3.76 | 1.99 |
| 6 | 15.32 | 0.21 | 3.86 | 1.92 |
| 7 | 15.51 | 0.19 | 3.96 | 1.87 |

## ff

CAP 6, the code of peak gain at BIAS 0. The first code at 14 dB or more is 1.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.61 |  | 3.44 | 2.51 |
| 1 | 14.02 | 0.41 | 3.54 | 2.36 |
| 2 | 14.37 | 0.35 | 3.64 | 2.25 |
| 3 | 14.67 | 0.3 | 3.74 | 2.15 |
| 4 | 14.93 | 0.26 | 3.84 | 2.07 |
| 5 | 15.16 | 0.23 | 3.94 | 2.00 |
| 6 | 15.37 | 0.21 | 4.04 | 1.94 |
| 7 | 15.55 | 0.18 | 4.14 | 1.88 |
