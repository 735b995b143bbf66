# Power-down and wake-up

EN low opens every path from VDD: the VCAS stack's feed, the NB feed and the REF turnaround (held at VDD), IREF (sunk to VSS), the buffer tails (NB at VSS), the detector and its load (a switch opened by EN nand DET_EN) and the bank's hold divider (its feed opened, so HOLD and every plate fall to VSS). M1's gate follows REF to VSS through the gate feed, and VCAS is held at VSS.

Written by `make power-down` (scripts/power_down.tcl). The first table comes from `signoff sim` of the power bench (benches/power.sp) on a copy of signoff/gnss_lna.toml with one more corner, fast_hot (ff, 1.32 V, 70 C, passives bcs), which no locked corner gives and where leakage is largest; every block is extracted (capacitance). Each run starts in the on state, takes EN low at 0.2 us and high again at 3.2 us through 1 kohm with 2 ns edges, with no tone. The off current is the VDD pin's mean over the last 0.5 us off; the code pins' pulls, IREF's source and the tester's 1 Mohm are not the pin's. Part of it is still a settling tail (the buffer's DC-block plates charging through the follower's subthreshold current), so it is an upper bound at the cold corners. The wake-up is the time from EN's midpoint until the pin's current and VCAS stay within 1% of the on state. Low is CAP 0, BIAS 0 and HL low; high is CAP 15, BIAS 7 and HL high; DET_EN is high in both.

| Corner | Off, low (uA) | Off, high (uA) | Wake-up, low (us) | Wake-up, high (us) | On, low (mA) | On, high (mA) |
|---|---|---|---|---|---|---|
| typ | 0.214 | 0.133 | 1.99 | 1.77 | 3.00 | 5.15 |
| slow_hot | 0.267 | 0.148 | 2.20 | 1.89 | 2.75 | 4.72 |
| slow_cold | 0.222 | 0.102 | 2.23 | 1.89 | 2.65 | 4.57 |
| fast_cold | 0.157 | 0.109 | 1.78 | 1.60 | 3.22 | 5.53 |
| fast_hot | 0.649 | 0.683 | 1.73 | 1.56 | 3.40 | 5.82 |

The second table is one run on the schematics at typ (scripts/power_down_tone.sp), at CAP 5 and BIAS 3, with a -35 dBm tone at 1.6 GHz on port 1 throughout and EN rising at 0.1 us from an off start, trapezoidal at 15 ps. Each row is a window of 32 cycles (20 ns) that ends at the time given after EN's midpoint: the gain against the source's open-circuit amplitude, as S21 counts it, and the mean VDD pin current. The gain stays within 0.1 dB of its final 13.70 dB from 1.87 us on.

| After EN rising (us) | Gain (dB) | VDD pin current (mA) | VCAS (V) |
|---|---|---|---|
| -0.03 | -37.58 | 0.000 | 0.0001 |
| 0.02 | -37.47 | 0.212 | 0.0572 |
| 0.07 | -37.60 | 0.236 | 0.1973 |
| 0.12 | -38.13 | 0.226 | 0.3202 |
| 0.17 | -32.41 | 0.363 | 0.4279 |
| 0.22 | -31.03 | 1.115 | 0.5213 |
| 0.27 | -30.57 | 1.620 | 0.5997 |
| 0.32 | -30.46 | 1.866 | 0.6611 |
| 0.37 | -24.84 | 1.977 | 0.7028 |
| 0.42 | -17.58 | 2.035 | 0.7263 |
| 0.47 | -11.20 | 2.079 | 0.7375 |
| 0.52 | -5.67 | 2.125 | 0.7425 |
| 0.57 | -1.15 | 2.181 | 0.7445 |
| 0.62 | 2.35 | 2.248 | 0.7455 |
| 0.67 | 4.98 | 2.323 | 0.7459 |
| 0.72 | 6.92 | 2.403 | 0.7462 |
| 0.77 | 8.37 | 2.486 | 0.7463 |
| 0.82 | 9.47 | 2.567 | 0.7465 |
| 0.87 | 10.29 | 2.646 | 0.7465 |
| 0.92 | 10.93 | 2.721 | 0.7465 |
| 0.97 | 11.44 | 2.790 | 0.7467 |
| 1.02 | 11.83 | 2.853 | 0.7467 |
| 1.27 | 12.94 | 3.085 | 0.7468 |
| 1.52 | 13.37 | 3.207 | 0.7468 |
| 1.77 | 13.55 | 3.267 | 0.7468 |
| 2.02 | 13.64 | 3.296 | 0.7469 |
| 2.27 | 13.67 | 3.310 | 0.7468 |
| 2.52 | 13.68 | 3.316 | 0.7468 |
| 2.77 | 13.70 | 3.319 | 0.7469 |
| 3.02 | 13.69 | 3.320 | 0.7468 |
| 3.27 | 13.69 | 3.321 | 0.7468 |
| 3.52 | 13.70 | 3.321 | 0.7469 |
| 3.77 | 13.69 | 3.321 | 0.7468 |
| 4.02 | 13.69 | 3.321 | 0.7468 |
| 4.27 | 13.70 | 3.321 | 0.7469 |
| 4.52 | 13.70 | 3.322 | 0.7469 |
| 4.77 | 13.69 | 3.321 | 0.7468 |
