# Gain against bias code at the tester condition

Written by `make bias-sweep` (scripts/bias_sweep.tcl) from `signoff sim signoff/gnss_lna.toml rf`, with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics, at 1.08 V and 70 C, with each process's own passives (wcs for ss, typical for tt, bcs for ff). Supply current is taken at the operating point with the detector on.

## ss

CAP 4, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.21 |  | 2.76 | 2.45 |
| 1 | 13.62 | 0.41 | 2.86 | 2.31 |
| 2 | 13.97 | 0.35 | 2.96 | 2.20 |
| 3 | 14.28 | 0.3 | 3.06 | 2.11 |
| 4 | 14.54 | 0.27 | 3.15 | 2.03 |
| 5 | 14.78 | 0.24 | 3.25 | 1.96 |
| 6 | 15.00 | 0.21 | 3.35 | 1.90 |
| 7 | 15.19 | 0.19 | 3.45 | 1.85 |

## tt

CAP 5, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.04 |  | 2.90 | 2.52 |
| 1 | 13.46 | 0.42 | 3.00 | 2.37 |
| 2 | 13.82 | 0.36 | 3.10 | 2.26 |
| 3 | 14.13 | 0.31 | 3.20 | 2.16 |
| 4 | 14.40 | 0.27 | 3.30 | 2.07 |
| 5 | 14.64 | 0.24 | 3.40 | 2.00 |
| 6 | 14.86 | 0.22 | 3.49 | 1.94 |
| 7 | 15.05 | 0.19 | 3.59 | 1.88 |

## ff

CAP 6, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.16 |  | 3.04 | 2.53 |
| 1 | 13.57 | 0.41 | 3.14 | 2.38 |
| 2 | 13.92 | 0.35 | 3.24 | 2.26 |
| 3 | 14.23 | 0.3 | 3.35 | 2.17 |
| 4 | 14.49 | 0.27 | 3.45 | 2.08 |
| 5 | 14.73 | 0.23 | 3.55 | 2.01 |
| 6 | 14.93 | 0.21 | 3.65 | 1.95 |
| 7 | 15.12 | 0.18 | 3.75 | 1.90 |
