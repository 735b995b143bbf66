# Package range

Written by `make package` (scripts/package.tcl) from `signoff sim signoff/gnss_lna.toml rf` on the schematic, at the rf bench's fixed codes. Each ground is the inductance from one ground pin (VSS or VSSIN) to the board's ground, with 0.1 ohm; the supply bond has 0.2 ohm.

| Corner | Supply bond | Each ground | Least mu, 0.1 to 10 GHz | Gain peak (GHz) | Worst S11 in band (dB) |
|---|---|---|---|---|---|
| typ | 0.5n | 0.0 | 1.085 | 1.568 | -15.6 |
| typ | 0.5n | 0.3n | 1.085 | 1.565 | -20.0 |
| typ | 0.5n | 0.6n | 1.085 | 1.565 | -20.1 |
| typ | 1n | 0.0 | 1.085 | 1.564 | -15.6 |
| typ | 1n | 0.3n | 1.085 | 1.566 | -20.6 |
| typ | 1n | 0.6n | 1.085 | 1.570 | -18.9 |
| typ | 2n | 0.0 | 1.086 | 1.562 | -15.7 |
| typ | 2n | 0.3n | 1.086 | 1.567 | -20.8 |
| typ | 2n | 0.6n | 1.086 | 1.573 | -17.7 |
| fast_cold | 0.5n | 0.0 | 1.064 | 1.638 | -13.4 |
| fast_cold | 0.5n | 0.3n | 1.064 | 1.637 | -14.3 |
| fast_cold | 0.5n | 0.6n | 1.064 | 1.639 | -14.1 |
| fast_cold | 1n | 0.0 | 1.065 | 1.633 | -13.4 |
| fast_cold | 1n | 0.3n | 1.065 | 1.639 | -15.1 |
| fast_cold | 1n | 0.6n | 1.065 | 1.645 | -14.2 |
| fast_cold | 2n | 0.0 | 1.065 | 1.631 | -13.5 |
| fast_cold | 2n | 0.3n | 1.065 | 1.640 | -15.7 |
| fast_cold | 2n | 0.6n | 1.065 | 1.650 | -14.2 |
