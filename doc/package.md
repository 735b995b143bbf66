# Package range

Written by `make package` (scripts/package.tcl) from `signoff sim signoff/gnss_lna.toml rf` on the schematic, at the rf bench's fixed codes. Each ground is the inductance from one ground pin (VSS or VSSIN) to the board's ground, with 0.1 ohm; the supply bond has 0.2 ohm.

| Corner | Supply bond | Each ground | Least mu, 0.1 to 10 GHz | Gain peak (GHz) | Worst S11 in band (dB) |
|---|---|---|---|---|---|
| typ | 0.5n | 0.0 | 1.109 | 1.640 | -11.3 |
| typ | 0.5n | 0.3n | 1.109 | 1.642 | -12.7 |
| typ | 0.5n | 0.6n | 1.109 | 1.646 | -13.9 |
| typ | 1n | 0.0 | 1.109 | 1.637 | -11.3 |
| typ | 1n | 0.3n | 1.109 | 1.645 | -13.5 |
| typ | 1n | 0.6n | 1.109 | 1.652 | -14.7 |
| typ | 2n | 0.0 | 1.110 | 1.635 | -11.3 |
| typ | 2n | 0.3n | 1.110 | 1.646 | -14.2 |
| typ | 2n | 0.6n | 1.110 | 1.658 | -15.3 |
| fast_cold | 0.5n | 0.0 | 1.082 | 1.704 | -8.9 |
| fast_cold | 0.5n | 0.3n | 1.082 | 1.708 | -9.7 |
| fast_cold | 0.5n | 0.6n | 1.082 | 1.713 | -10.5 |
| fast_cold | 1n | 0.0 | 1.083 | 1.700 | -8.8 |
| fast_cold | 1n | 0.3n | 1.083 | 1.712 | -10.2 |
| fast_cold | 1n | 0.6n | 1.083 | 1.722 | -10.9 |
| fast_cold | 2n | 0.0 | 1.084 | 1.698 | -8.8 |
| fast_cold | 2n | 0.3n | 1.084 | 1.713 | -10.7 |
| fast_cold | 2n | 0.6n | 1.084 | 1.729 | -11.3 |
