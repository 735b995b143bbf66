# Untrimmed spread

Written by `make untrimmed` (scripts/untrimmed.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics. Every run holds CAP 4 and BIAS 4, near the typical part's trimmed codes, at each corner's own supply and temperature, so the table shows the spread that the trim takes out. The mismatch row draws ten fixed seeds at typ.

| Corner | S21 (dB) | NF (dB) | Worst S11 (dB) | Least mu | Peak offset (%) |
|---|---|---|---|---|---|
| typ | 14.770 | 1.731 | -12.861 | 1.131 | 2.725 |
| slow_hot | 14.541 | 2.031 | -14.841 | 1.167 | -0.946 |
| slow_cold | 15.587 | 1.492 | -15.818 | 1.161 | -0.917 |
| fast_cold | 12.861 | 1.494 | -9.844 | 1.101 | 6.862 |
| typ, 10 mismatch samples | 14.439 to 15.277 | 1.679 to 1.755 | -13.056 to -12.735 | 1.119 to 1.141 | 2.683 to 2.832 |
