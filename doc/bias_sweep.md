# Gain against bias code at the tester condition

Written by `make bias-sweep` (scripts/bias_sweep.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), with every block extracted, at 1.08 V and 70 C, with each process's own passives (wcs for ss, typical for tt, bcs for ff). Supply current is taken at the operating point with the detector on.

## ss

CAP 4, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.15 |  | 2.76 | 2.46 |
| 1 | 13.56 | 0.41 | 2.86 | 2.32 |
| 2 | 13.91 | 0.35 | 2.96 | 2.21 |
| 3 | 14.22 | 0.31 | 3.06 | 2.12 |
| 4 | 14.49 | 0.27 | 3.16 | 2.04 |
| 5 | 14.73 | 0.24 | 3.26 | 1.97 |
| 6 | 14.95 | 0.22 | 3.35 | 1.91 |
| 7 | 15.14 | 0.19 | 3.45 | 1.85 |

## tt

CAP 5, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 12.99 |  | 2.90 | 2.53 |
| 1 | 13.41 | 0.42 | 3.00 | 2.38 |
| 2 | 13.77 | 0.36 | 3.10 | 2.26 |
| 3 | 14.09 | 0.31 | 3.20 | 2.16 |
| 4 | 14.36 | 0.28 | 3.30 | 2.08 |
| 5 | 14.61 | 0.24 | 3.40 | 2.01 |
| 6 | 14.82 | 0.22 | 3.49 | 1.95 |
| 7 | 15.02 | 0.2 | 3.59 | 1.89 |

## ff

CAP 6, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.16 |  | 3.04 | 2.53 |
| 1 | 13.57 | 0.41 | 3.14 | 2.39 |
| 2 | 13.92 | 0.35 | 3.24 | 2.27 |
| 3 | 14.23 | 0.31 | 3.34 | 2.17 |
| 4 | 14.49 | 0.27 | 3.44 | 2.09 |
| 5 | 14.73 | 0.24 | 3.55 | 2.02 |
| 6 | 14.94 | 0.21 | 3.65 | 1.95 |
| 7 | 15.12 | 0.19 | 3.75 | 1.90 |
