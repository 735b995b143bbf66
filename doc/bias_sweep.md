# Gain against bias code at the tester condition

Written by `make bias-sweep` (scripts/bias_sweep.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics, at 1.08 V and 70 C, with each process's own passives (wcs for ss, typical for tt, bcs for ff). Supply current is taken at the operating point with the detector on.

## ss

CAP 4, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.21 |  | 2.76 | 2.45 |
| 1 | 13.62 | 0.41 | 2.86 | 2.32 |
| 2 | 13.97 | 0.35 | 2.96 | 2.21 |
| 3 | 14.27 | 0.3 | 3.06 | 2.11 |
| 4 | 14.54 | 0.27 | 3.16 | 2.03 |
| 5 | 14.78 | 0.24 | 3.25 | 1.96 |
| 6 | 14.99 | 0.21 | 3.35 | 1.90 |
| 7 | 15.19 | 0.19 | 3.45 | 1.85 |

## tt

CAP 5, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.03 |  | 2.90 | 2.52 |
| 1 | 13.45 | 0.42 | 3.00 | 2.38 |
| 2 | 13.81 | 0.36 | 3.10 | 2.26 |
| 3 | 14.12 | 0.31 | 3.20 | 2.16 |
| 4 | 14.40 | 0.27 | 3.30 | 2.07 |
| 5 | 14.64 | 0.24 | 3.40 | 2.00 |
| 6 | 14.86 | 0.22 | 3.49 | 1.94 |
| 7 | 15.05 | 0.19 | 3.59 | 1.89 |

## ff

CAP 6, the code of peak gain at BIAS 0. The first code at 14 dB or more is 3.

| BIAS | S21 at 1.6 GHz (dB) | Step (dB) | Supply current (mA) | NF (dB) |
|---|---|---|---|---|
| 0 | 13.14 |  | 3.04 | 2.53 |
| 1 | 13.55 | 0.41 | 3.14 | 2.38 |
| 2 | 13.90 | 0.35 | 3.24 | 2.27 |
| 3 | 14.20 | 0.3 | 3.34 | 2.17 |
| 4 | 14.47 | 0.27 | 3.44 | 2.08 |
| 5 | 14.70 | 0.23 | 3.54 | 2.01 |
| 6 | 14.91 | 0.21 | 3.65 | 1.95 |
| 7 | 15.10 | 0.19 | 3.75 | 1.90 |
