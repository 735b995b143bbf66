# Detector law

The trim turns the detector's reading r into gain through one constant, the amplitude on RFOUT per unit of the Bessel argument that makes I0(a/law) - 1 equal r. The constant follows the detector's slope factor, which moves with process, so production calibrates it once per lot: on one part of the lot the tester runs the CAP step, a network analyser measures S21 at the picked CAP and BIAS 0 at the tester condition (70 C, 1.08 V), and the reading taken there gives the lot's constant. A constant more than 15% from the characterised tt value, 0.0447 V, fails the lot.

Written by `make detector-law` (scripts/detector_law.tcl). The first table comes from `signoff sim signoff/gnss_lna.toml rf` at slow_hot, typ and fast_cold, with every block extracted. Each run calibrates its lot on its own nominal part: the CAP step runs on the model fitted at the tester condition, extracted S21 is taken at that CAP and BIAS 0, and the reading is the drawn detector's transient reading with RFOUT driven at the tone that S21 puts there, through the buffer's fitted output resistance. The model, fitted at the tester condition, is then trimmed with the lot's constant, and the last column is the own row tester_trim_error: the gain inferred from the drawn detector's transient reading at the picked codes against extracted S21 there. The error column is what the characterised constant alone would have given a part of that lot.

| Process | Passives | Calibration CAP | Calibration S21 (dB) | Lot constant (V) | Error with the characterised constant (dB) | Picked CAP | Picked BIAS | tester_trim_error (dB) |
|---|---|---|---|---|---|---|---|---|
| ss | wcs | 4 | 13.15 | 0.04131 | +0.69 | 4 | 3 | 0.003 |
| tt | typ | 5 | 12.99 | 0.04474 | -0.00 | 5 | 3 | 0.004 |
| ff | bcs | 6 | 13.16 | 0.04584 | -0.21 | 6 | 3 | 0.006 |

The reading's time step comes from a command bench of its own on a copy of signoff/gnss_lna.toml at typ's process and passives and the tester condition: the drawn detector alone, driven at RFOUT through 31 ohm into 50 ohm with the tone of a 14 dB part (28.2 mV), in trapezoidal steps. The benches use 20 ps, where halving the step moves the inferred gain by under 0.05 dB.

| Step (ps) | r | Inferred gain, characterised constant (dB) | Change from the step before (dB) |
|---|---|---|---|
| 40 | 0.09935 | 13.901 |  |
| 20 | 0.10159 | 13.995 | +0.095 |
| 10 | 0.10207 | 14.015 | +0.020 |
| 5 | 0.10170 | 14.000 | -0.015 |
