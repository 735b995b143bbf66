# Untrimmed spread

Written by `make untrimmed` (scripts/untrimmed.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics. Every run holds CAP 4 and BIAS 4, the typical part's trimmed codes, at each corner's own supply and temperature, so the table shows the spread that the trim takes out. The mismatch row draws ten fixed seeds at typ.

| Corner | S21 (dB) | NF (dB) | Worst S11 (dB) | Least mu | Peak offset (%) |
|---|---|---|---|---|---|
| typ | 14.880 | 1.730 | -12.877 | 1.126 | 2.676 |
| slow_hot | 14.594 | 2.029 | -14.907 | 1.162 | -0.987 |
| slow_cold | 15.626 | 1.491 | -15.856 | 1.155 | -0.962 |
| fast_cold | 13.053 | 1.493 | -9.863 | 1.096 | 6.804 |
| typ, 10 mismatch samples | 14.547 to 15.393 | 1.678 to 1.754 | -13.061 to -12.760 | 1.113 to 1.136 | 2.638 to 2.784 |
