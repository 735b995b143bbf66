# Untrimmed spread

Written by `make untrimmed` (scripts/untrimmed.tcl) from `signoff sim scripts/records.toml fixed` (the rf deck at fixed codes), with every block extracted. Every run holds CAP 4 and BIAS 4, near the typical part's trimmed codes, at each corner's own supply and temperature, so the table shows the spread that the trim takes out. The mismatch row draws ten fixed seeds at typ.

| Corner | S21 (dB) | NF (dB) | Worst S11 (dB) | Least mu | Peak offset (%) |
|---|---|---|---|---|---|
| typ | 14.840 | 1.731 | -12.969 | 1.135 | 2.593 |
| slow_hot | 14.490 | 2.038 | -14.815 | 1.168 | -1.056 |
| slow_cold | 15.554 | 1.496 | -15.787 | 1.161 | -0.988 |
| fast_cold | 12.928 | 1.489 | -9.938 | 1.109 | 6.719 |
| typ, 10 mismatch samples | 14.622 to 15.277 | 1.679 to 1.755 | -13.195 to -12.843 | 1.125 to 1.143 | 2.558 to 2.699 |
