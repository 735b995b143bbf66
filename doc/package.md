# Package range

Written by `make package` (scripts/package.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics, at the rf bench's fixed codes (CAP 4, BIAS 7). Each ground is the inductance from one ground pin (VSS or VSSIN) to the board's ground, with 0.1 ohm; the supply bond has 0.2 ohm.

| Corner | Supply bond | Each ground | Least mu, 0.1 to 10 GHz | Gain peak (GHz) | Worst S11 in band (dB) |
|---|---|---|---|---|---|
| typ | 0.5n | 0.0 | 1.130 | 1.640 | -11.2 |
| typ | 0.5n | 0.3n | 1.130 | 1.642 | -12.7 |
| typ | 0.5n | 0.6n | 1.130 | 1.645 | -13.9 |
| typ | 1n | 0.0 | 1.131 | 1.637 | -11.2 |
| typ | 1n | 0.3n | 1.131 | 1.645 | -13.6 |
| typ | 1n | 0.6n | 1.131 | 1.652 | -15.0 |
| typ | 2n | 0.0 | 1.132 | 1.635 | -11.3 |
| typ | 2n | 0.3n | 1.132 | 1.646 | -14.3 |
| typ | 2n | 0.6n | 1.132 | 1.657 | -15.9 |
| fast_cold | 0.5n | 0.0 | 1.101 | 1.704 | -8.9 |
| fast_cold | 0.5n | 0.3n | 1.101 | 1.708 | -9.7 |
| fast_cold | 0.5n | 0.6n | 1.101 | 1.712 | -10.6 |
| fast_cold | 1n | 0.0 | 1.101 | 1.700 | -8.8 |
| fast_cold | 1n | 0.3n | 1.101 | 1.711 | -10.3 |
| fast_cold | 1n | 0.6n | 1.101 | 1.721 | -11.2 |
| fast_cold | 2n | 0.0 | 1.102 | 1.698 | -8.8 |
| fast_cold | 2n | 0.3n | 1.102 | 1.713 | -10.8 |
| fast_cold | 2n | 0.6n | 1.102 | 1.728 | -11.7 |
