# S11 at every bias code

M1's current moves the input match of the cascode core, and the tank moves it through M2, so we take S11 at each of the eight BIAS codes and every CAP code.

Written by `make s11-bias` (scripts/s11_bias.tcl) from `signoff sim` on a copy of signoff/gnss_lna.toml with one command bench of its own, with every block extracted (capacitance), at each corner's own supply and temperature. The first column of each corner is at the CAP code that the trim procedure picks on the model at the tester condition (1.08 V, 70 C) for the corner's process and passives; the second is the worst over all 16 CAP codes. Each figure is the worst S11 from 1.5 to 1.7 GHz in 5 MHz steps, against the specification's limit of at most -9 dB. At the trimmed CAP code every BIAS code meets the limit. Over all CAP codes it is missed at fast_cold BIAS 0 CAP 3, fast_cold BIAS 1 CAP 3, fast_cold BIAS 2 CAP 3, codes that the trim does not pick there.

| BIAS | slow_hot, CAP 4 (dB) | slow_hot, all CAP codes (dB) | fast_cold, CAP 6 (dB) | fast_cold, all CAP codes (dB) |
|---|---|---|---|---|
| 0 | -13.47 | -9.31 at CAP 1 | -12.24 | -8.62 at CAP 3 |
| 1 | -13.82 | -9.46 at CAP 1 | -12.66 | -8.80 at CAP 3 |
| 2 | -14.16 | -9.62 at CAP 1 | -13.10 | -8.98 at CAP 3 |
| 3 | -14.49 | -9.79 at CAP 1 | -13.49 | -9.16 at CAP 3 |
| 4 | -14.81 | -9.97 at CAP 1 | -13.79 | -9.34 at CAP 3 |
| 5 | -15.13 | -10.14 at CAP 1 | -14.08 | -9.51 at CAP 3 |
| 6 | -15.43 | -10.31 at CAP 1 | -14.35 | -9.68 at CAP 3 |
| 7 | -15.71 | -10.48 at CAP 1 | -14.61 | -9.85 at CAP 3 |
