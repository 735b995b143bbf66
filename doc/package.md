# Package range

Written by `make package` (scripts/package.tcl) from `signoff sim signoff/gnss_lna.toml rf`, with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics, at the rf bench's fixed codes (CAP 4, BIAS 7). Each ground is the inductance from one ground pin (VSS or VSSIN) to the board's ground, with 0.1 ohm; the supply bond has 0.2 ohm.

| Corner | Supply bond | Each ground | Least mu, 0.1 to 10 GHz | Gain peak (GHz) | Worst S11 in band (dB) |
|---|---|---|---|---|---|
| typ | 0.5n | 0.0 | 1.123 | 1.639 | -11.3 |
| typ | 0.5n | 0.3n | 1.123 | 1.641 | -12.7 |
| typ | 0.5n | 0.6n | 1.123 | 1.644 | -13.9 |
| typ | 1n | 0.0 | 1.124 | 1.636 | -11.3 |
| typ | 1n | 0.3n | 1.124 | 1.644 | -13.5 |
| typ | 1n | 0.6n | 1.124 | 1.650 | -14.8 |
| typ | 2n | 0.0 | 1.125 | 1.634 | -11.3 |
| typ | 2n | 0.3n | 1.125 | 1.645 | -14.2 |
| typ | 2n | 0.6n | 1.125 | 1.656 | -15.5 |
| fast_cold | 0.5n | 0.0 | 1.093 | 1.703 | -8.9 |
| fast_cold | 0.5n | 0.3n | 1.093 | 1.707 | -9.7 |
| fast_cold | 0.5n | 0.6n | 1.093 | 1.711 | -10.5 |
| fast_cold | 1n | 0.0 | 1.094 | 1.699 | -8.8 |
| fast_cold | 1n | 0.3n | 1.094 | 1.710 | -10.3 |
| fast_cold | 1n | 0.6n | 1.094 | 1.719 | -11.0 |
| fast_cold | 2n | 0.0 | 1.095 | 1.697 | -8.8 |
| fast_cold | 2n | 0.3n | 1.095 | 1.712 | -10.7 |
| fast_cold | 2n | 0.6n | 1.095 | 1.726 | -11.4 |
