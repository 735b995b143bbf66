# Power-down and wake-up

EN low opens every path from VDD: the VCAS stack's feed, the NB feed and the REF turnaround (held at VDD), IREF (sunk to VSS), the buffer tails (NB at VSS), the detector and its load (a switch opened by EN nand DET_EN) and the bank's hold divider (its feed opened, so HOLD and every plate fall to VSS). M1's gate follows REF to VSS through the gate feed, and VCAS is held at VSS.

Written by `make power-down` (scripts/power_down.tcl). The first table comes from `signoff sim` of the power bench (benches/power.sp) on a copy of signoff/gnss_lna.toml with one more corner, fast_hot (ff, 1.32 V, 70 C, passives bcs), which no locked corner gives and where leakage is largest; the macro is extracted (capacitance), with the coils, leads and route inductance on the board. Each run starts in the on state, takes EN low at 0.2 us and high again at 3.2 us through 1 kohm with 2 ns edges, with no tone. The off current is the VDD pin's mean over the last 0.5 us off; the code pins' pulls, IREF's source and the tester's 1 Mohm are not the pin's. Part of it is still a settling tail (the buffer's DC-block plates charging through the follower's subthreshold current), so it is an upper bound at the cold corners. The wake-up is the time from EN's midpoint until the pin's current and VCAS stay within 1% of the on state. Low is CAP 0, BIAS 0 and HL low; high is CAP 15, BIAS 7 and HL high; DET_EN is high in both.

| Corner | Off, low (uA) | Off, high (uA) | Wake-up, low (us) | Wake-up, high (us) | On, low (mA) | On, high (mA) |
|---|---|---|---|---|---|---|
| typ | 0.214 | 0.133 | 1.99 | 1.77 | 3.00 | 5.15 |
| slow_hot | 0.267 | 0.148 | 2.20 | 1.89 | 2.75 | 4.72 |
| slow_cold | 0.222 | 0.102 | 2.23 | 1.89 | 2.65 | 4.57 |
| fast_cold | 0.157 | 0.109 | 1.78 | 1.60 | 3.22 | 5.53 |
| fast_hot | 0.649 | 0.683 | 1.73 | 1.56 | 3.40 | 5.82 |

The second table is one run on the schematics at typ (scripts/power_down_tone.sp, with the board's copy that names the blocks' nodes hierarchically), at CAP 5 and BIAS 3, with a -35 dBm tone at 1.6 GHz on port 1 throughout and EN rising at 0.1 us from an off start, trapezoidal at 15 ps. Each row is a window of 32 cycles (20 ns) that ends at the time given after EN's midpoint: the gain against the source's open-circuit amplitude, as S21 counts it, and the mean VDD pin current. The gain stays within 0.1 dB of its final 14.30 dB from 1.87 us on.

| After EN rising (us) | Gain (dB) | VDD pin current (mA) | VCAS (V) |
|---|---|---|---|
| -0.03 | -39.63 | 0.000 | 0.0001 |
| 0.02 | -39.49 | 0.212 | 0.0571 |
| 0.07 | -39.67 | 0.236 | 0.1973 |
| 0.12 | -40.30 | 0.226 | 0.3202 |
| 0.17 | -33.32 | 0.363 | 0.4279 |
| 0.22 | -32.67 | 1.115 | 0.5212 |
| 0.27 | -32.24 | 1.620 | 0.5997 |
| 0.32 | -31.21 | 1.866 | 0.6611 |
| 0.37 | -24.56 | 1.977 | 0.7028 |
| 0.42 | -17.28 | 2.035 | 0.7263 |
| 0.47 | -10.86 | 2.079 | 0.7375 |
| 0.52 | -5.24 | 2.126 | 0.7425 |
| 0.57 | -0.63 | 2.182 | 0.7446 |
| 0.62 | 2.93 | 2.249 | 0.7455 |
| 0.67 | 5.60 | 2.325 | 0.7460 |
| 0.72 | 7.56 | 2.405 | 0.7463 |
| 0.77 | 9.02 | 2.488 | 0.7464 |
| 0.82 | 10.12 | 2.570 | 0.7466 |
| 0.87 | 10.94 | 2.649 | 0.7467 |
| 0.92 | 11.58 | 2.723 | 0.7467 |
| 0.97 | 12.08 | 2.793 | 0.7468 |
| 1.02 | 12.47 | 2.856 | 0.7468 |
| 1.27 | 13.56 | 3.087 | 0.7470 |
| 1.52 | 13.98 | 3.208 | 0.7470 |
| 1.77 | 14.16 | 3.268 | 0.7470 |
| 2.02 | 14.24 | 3.297 | 0.7470 |
| 2.27 | 14.27 | 3.310 | 0.7470 |
| 2.52 | 14.28 | 3.317 | 0.7470 |
| 2.77 | 14.29 | 3.320 | 0.7471 |
| 3.02 | 14.29 | 3.321 | 0.7470 |
| 3.27 | 14.29 | 3.321 | 0.7470 |
| 3.52 | 14.30 | 3.322 | 0.7471 |
| 3.77 | 14.29 | 3.322 | 0.7470 |
| 4.02 | 14.30 | 3.322 | 0.7470 |
| 4.27 | 14.30 | 3.322 | 0.7471 |
| 4.52 | 14.30 | 3.322 | 0.7471 |
| 4.77 | 14.30 | 3.322 | 0.7470 |
