# Package range

Written by `make package` (scripts/package.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), on the extracted macro with the coils, leads and route inductance on the board, at the rf bench's fixed codes (CAP 4, BIAS 7). Each ground is the inductance from one ground pin (VSS or VSSIN) to the board's ground, with 0.1 ohm; the supply bond has 0.2 ohm.

| Corner | Supply bond | Each ground | Least mu, 0.1 to 10 GHz | Gain peak (GHz) | Worst S11 in band (dB) |
|---|---|---|---|---|---|
| typ | 0.5n | 0.0 | 1.134 | 1.634 | -11.2 |
| typ | 0.5n | 0.3n | 1.134 | 1.636 | -12.7 |
| typ | 0.5n | 0.6n | 1.134 | 1.640 | -13.8 |
| typ | 1n | 0.0 | 1.135 | 1.631 | -11.2 |
| typ | 1n | 0.3n | 1.135 | 1.639 | -13.6 |
| typ | 1n | 0.6n | 1.135 | 1.647 | -14.8 |
| typ | 2n | 0.0 | 1.136 | 1.629 | -11.2 |
| typ | 2n | 0.3n | 1.136 | 1.641 | -14.4 |
| typ | 2n | 0.6n | 1.136 | 1.653 | -15.7 |
| fast_cold | 0.5n | 0.0 | 1.109 | 1.695 | -8.6 |
| fast_cold | 0.5n | 0.3n | 1.109 | 1.700 | -9.6 |
| fast_cold | 0.5n | 0.6n | 1.109 | 1.705 | -10.5 |
| fast_cold | 1n | 0.0 | 1.109 | 1.691 | -8.5 |
| fast_cold | 1n | 0.3n | 1.109 | 1.703 | -10.3 |
| fast_cold | 1n | 0.6n | 1.109 | 1.714 | -11.2 |
| fast_cold | 2n | 0.0 | 1.110 | 1.689 | -8.5 |
| fast_cold | 2n | 0.3n | 1.110 | 1.705 | -10.9 |
| fast_cold | 2n | 0.6n | 1.042 | 1.721 | -11.7 |
