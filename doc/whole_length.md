# Length of the whole bench

The whole bench judges the whole-circuit gain, the supply current before the tone, and the trim switches' voltages with the tone on. The tone reaches RFOUT through the input network, the tank and the buffer, and the switches through the tank, all of which settle within tens of nanoseconds; the 500 ns that the bench used to run were the detector's, whose reading the rf bench takes on the drawn detector. The bench now runs 60 ns with the tone on at 5 ns, and takes the gain over the last 32 cycles, after 35 to 55 ns of tone. It starts from the operating point, so the supply current over the 5 ns before the tone is the one the 600 ns bench read over 50 ns.

Written by `make whole-length` (scripts/whole_length.py) from the run folders of the whole bench, every block extracted, in two runs: the 600 ns bench (tone on at 100 ns) of `signoff sim signoff/gnss_lna.toml whole` at each corner at commit 021da46, and the 60 ns bench of the clean-clone `.ci/run` at commit 42677f2.

## The 600 ns bench

The gain over 32 cycles that end 55 ns and 500 ns after the tone starts, the spread of that gain over every window that ends 30 to 500 ns after the start in 5 ns steps, and the trim switches' largest voltage and lowest off drain from the tone's start to 55 ns and to 500 ns after it.

| Corner | Gain at 55 ns (dB) | Gain at 500 ns (dB) | Spread, 30 to 500 ns (dB) | Switch at 55 ns (V) | Switch at 500 ns (V) | Off drain at 55 ns (V) | Off drain at 500 ns (V) |
|---|---|---|---|---|---|---|---|
| typ | 15.0196 | 15.0193 | 0.0033 | 1.2000 | 1.2000 | 0.3999 | 0.3993 |
| slow_hot | 14.0530 | 14.0524 | 0.0039 | 1.0803 | 1.0803 | 0.4113 | 0.4110 |
| slow_cold | 15.1071 | 15.1060 | 0.0045 | 1.0803 | 1.0803 | 0.4097 | 0.4094 |
| fast_cold | 15.9165 | 15.9160 | 0.0041 | 1.3191 | 1.3191 | 0.4458 | 0.4452 |

## The 60 ns bench

| Corner | Gain (dB) | Against the 600 ns bench at 500 ns (dB) | Supply current (mA) | 600 ns bench (mA) | Switch (V) | Off drain (V) |
|---|---|---|---|---|---|---|
| typ | 15.0149 | -0.0044 | 3.30334 | 3.30334 | 1.2000 | 0.3999 |
| slow_hot | 14.0480 | -0.0044 | 3.05836 | 3.05836 | 1.0803 | 0.4114 |
| slow_cold | 15.1066 | +0.0005 | 2.96026 | 2.96026 | 1.0803 | 0.4097 |
| fast_cold | 15.9119 | -0.0041 | 3.50986 | 3.50986 | 1.3191 | 0.4458 |
