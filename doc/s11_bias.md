# S11 at every bias code

M1's current moves the input match of the cascode core, and the tank moves it through M2, so we take S11 at each of the eight BIAS codes and every CAP code.

Written by `make s11-bias` (scripts/s11_bias.tcl) from `signoff sim` on a copy of signoff/gnss_lna.toml with one command bench of its own, with lna_core, trim_bank and bias_dac extracted (capacitance) and out_buffer and env_detector as schematics, at each corner's own supply and temperature. The first column of each corner is at the CAP code that the trim procedure picks on the model at the tester condition (1.08 V, 70 C) for the corner's process and passives; the second is the worst over all 16 CAP codes. Each figure is the worst S11 from 1.5 to 1.7 GHz in 5 MHz steps, against the specification's limit of at most -9 dB. At the trimmed CAP code every BIAS code meets the limit. Over all CAP codes it is missed at fast_cold BIAS 0 CAP 3, fast_cold BIAS 1 CAP 3, fast_cold BIAS 2 CAP 3, codes that the trim does not pick there.

| BIAS | slow_hot, CAP 4 (dB) | slow_hot, all CAP codes (dB) | fast_cold, CAP 6 (dB) | fast_cold, all CAP codes (dB) |
|---|---|---|---|---|
| 0 | -13.50 | -9.31 at CAP 1 | -12.26 | -8.61 at CAP 3 |
| 1 | -13.84 | -9.46 at CAP 1 | -12.67 | -8.78 at CAP 3 |
| 2 | -14.18 | -9.63 at CAP 1 | -13.08 | -8.96 at CAP 3 |
| 3 | -14.52 | -9.79 at CAP 1 | -13.37 | -9.13 at CAP 3 |
| 4 | -14.84 | -9.96 at CAP 1 | -13.65 | -9.31 at CAP 3 |
| 5 | -15.15 | -10.13 at CAP 1 | -13.92 | -9.48 at CAP 3 |
| 6 | -15.45 | -10.30 at CAP 1 | -14.18 | -9.64 at CAP 3 |
| 7 | -15.74 | -10.47 at CAP 1 | -14.42 | -9.81 at CAP 3 |
