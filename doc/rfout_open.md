# RFOUT open against 50 ohm

The detector senses RFOUT, which the source-follower buffer drives through an output resistance of a few tens of ohms, so its reading depends on the load on RFOUT.

Written by `make rfout-open` (scripts/rfout_open.tcl) from `signoff sim` on a copy of signoff/gnss_lna.toml with one command bench of its own, at typ's process and passives (tt, typical) and at the tester condition, 1.08 V and 70 C. Open means 1 Gohm on RFOUT in place of the 50 ohm load. The codes are those the trim procedure picks on the model with RFOUT in 50 ohm, CAP 5 and BIAS 3.

## The whole circuit on transistors

Every block is extracted (capacitance). The transient runs to 655 ns in trapezoidal steps of 15 ps, with the -35 dBm 1.6 GHz tone from 15 ns. VDET off is the mean before the tone, and VDET on the mean over the last 20 ns, after the procedure's own detector wait of 640 ns (six time constants at the worst corner's detector load). r divides by the 1.08 V supply, as the tester does, and trim::gain_db infers the gain from r with the lot's law constant of 0.04474 V, calibrated on the part itself (typ is its own lot's nominal part). The gain and the RFOUT tone are the port-2 fundamental over the last 32 cycles.

| RFOUT | VDET off (V) | VDET on (V) | r | Inferred gain (dB) | Gain into 50 ohm (dB) | RFOUT tone (mV) |
|---|---|---|---|---|---|---|
| 50 ohm | 0.9477 | 0.9347 | 0.0980 | 13.85 | 13.95 | 28.01 |
| open | 0.9477 | 0.9126 | 0.2649 | 18.00 | none | 45.36 |

Open, the RFOUT tone is 4.19 dB larger, which puts the buffer's output resistance at 31 ohm, and the reading infers 4.15 dB more gain than in 50 ohm.

## The trim procedure on the model

The model is fitted from block runs on the same netlists at the tester condition. The procedure runs on the model's board with RFOUT in 50 ohm, and again with RFOUT open. S21 at 1.6 GHz is into 50 ohm at the tester condition and at the codes that each trim picks, on the model and on the extracted blocks. The open case is a listed trim case, not a test that fails: a 50 ohm termination on RFOUT is a precondition of the procedure.

| RFOUT | CAP | BIAS | r | Inferred gain (dB) | S21, model (dB) | S21, extracted (dB) | Outcome |
|---|---|---|---|---|---|---|---|
| 50 ohm | 5 | 3 | 0.1020 | 14.01 | 14.26 | 14.09 | the procedure's codes |
| open | 5 | 0 | 0.1900 | 16.62 | 12.95 | 12.99 | lands off the right code (CAP 5, BIAS 3) |
