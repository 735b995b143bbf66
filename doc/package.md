# Package range

Written by `make package` (scripts/package.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), with every block extracted, at the rf bench's fixed codes (CAP 4, BIAS 7). Each ground is the inductance from one ground pin (VSS or VSSIN) to the board's ground, with 0.1 ohm; the supply bond has 0.2 ohm.

| Corner | Supply bond | Each ground | Least mu, 0.1 to 10 GHz | Gain peak (GHz) | Worst S11 in band (dB) |
|---|---|---|---|---|---|
| typ | 0.5n | 0.0 | 1.134 | 1.638 | -11.3 |
| typ | 0.5n | 0.3n | 1.134 | 1.640 | -12.8 |
| typ | 0.5n | 0.6n | 1.134 | 1.643 | -14.0 |
| typ | 1n | 0.0 | 1.135 | 1.635 | -11.3 |
| typ | 1n | 0.3n | 1.135 | 1.642 | -13.7 |
| typ | 1n | 0.6n | 1.135 | 1.649 | -15.3 |
| typ | 2n | 0.0 | 1.136 | 1.633 | -11.3 |
| typ | 2n | 0.3n | 1.136 | 1.644 | -14.5 |
| typ | 2n | 0.6n | 1.135 | 1.655 | -16.4 |
| fast_cold | 0.5n | 0.0 | 1.109 | 1.701 | -8.9 |
| fast_cold | 0.5n | 0.3n | 1.109 | 1.706 | -9.7 |
| fast_cold | 0.5n | 0.6n | 1.109 | 1.710 | -10.6 |
| fast_cold | 1n | 0.0 | 1.109 | 1.697 | -8.8 |
| fast_cold | 1n | 0.3n | 1.109 | 1.709 | -10.4 |
| fast_cold | 1n | 0.6n | 1.109 | 1.718 | -11.4 |
| fast_cold | 2n | 0.0 | 1.110 | 1.696 | -8.8 |
| fast_cold | 2n | 0.3n | 1.110 | 1.711 | -11.0 |
| fast_cold | 2n | 0.6n | 1.110 | 1.725 | -12.1 |
