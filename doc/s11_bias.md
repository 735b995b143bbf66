# S11 at every bias code

M1's current moves the input match of the cascode core, and the tank moves it through M2, so we take S11 at each of the eight BIAS codes and every CAP code.

Written by `make s11-bias` (scripts/s11_bias.tcl) from `signoff sim` on a copy of signoff/gnss_lna.toml with one command bench of its own, with lna_core, trim_bank and bias_dac extracted (capacitance) and out_buffer and env_detector as schematics, at each corner's own supply and temperature. The first column of each corner is at the CAP code that the trim procedure picks on the model at the tester condition (1.08 V, 70 C) for the corner's process and passives; the second is the worst over all 16 CAP codes. Each figure is the worst S11 from 1.5 to 1.7 GHz in 5 MHz steps, against the specification's limit of at most -9 dB. At the trimmed CAP code every BIAS code meets the limit. Over all CAP codes it is missed at fast_cold BIAS 0 CAP 3, fast_cold BIAS 1 CAP 3, fast_cold BIAS 2 CAP 3, codes that the trim does not pick there.

| BIAS | slow_hot, CAP 3 (dB) | slow_hot, all CAP codes (dB) | fast_cold, CAP 6 (dB) | fast_cold, all CAP codes (dB) |
|---|---|---|---|---|
| 0 | -12.40 | -9.29 at CAP 1 | -12.29 | -8.59 at CAP 3 |
| 1 | -12.61 | -9.44 at CAP 1 | -12.70 | -8.76 at CAP 3 |
| 2 | -12.84 | -9.59 at CAP 1 | -13.12 | -8.94 at CAP 3 |
| 3 | -13.08 | -9.76 at CAP 1 | -13.41 | -9.11 at CAP 3 |
| 4 | -13.32 | -9.92 at CAP 1 | -13.68 | -9.28 at CAP 3 |
| 5 | -13.55 | -10.09 at CAP 1 | -13.95 | -9.45 at CAP 3 |
| 6 | -13.79 | -10.25 at CAP 1 | -14.20 | -9.61 at CAP 3 |
| 7 | -14.01 | -10.41 at CAP 1 | -14.44 | -9.77 at CAP 3 |
