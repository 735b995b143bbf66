# RFOUT open against 50 ohm

The detector senses RFOUT, which the source-follower buffer drives through an output resistance of a few tens of ohms, so its reading depends on the load on RFOUT.

Written by `make rfout-open` (scripts/rfout_open.tcl) from `signoff sim` on a copy of signoff/gnss_lna.toml with one command bench of its own, at typ's process and passives (tt, typical) and at the tester condition, 1.08 V and 70 C. Open means 1 Gohm on RFOUT in place of the 50 ohm load. The codes are those the trim procedure picks on the model with RFOUT in 50 ohm, CAP 5 and BIAS 3.

## The whole circuit on transistors

lna_core, trim_bank and bias_dac are extracted (capacitance), and out_buffer and env_detector are schematics. The transient runs to 556 ns in trapezoidal steps of 15 ps, with the -35 dBm 1.6 GHz tone from 15 ns. VDET off is the mean before the tone, and VDET on the mean over the last 20 ns, after the procedure's own detector wait of 541 ns (six time constants at the worst corner's detector load). r divides by the 1.08 V supply, as the tester does, and trim::gain_db infers the gain from r with the procedure's law constant of 0.04765 V. The gain and the RFOUT tone are the port-2 fundamental over the last 32 cycles.

| RFOUT | VDET off (V) | VDET on (V) | r | Inferred gain (dB) | Gain into 50 ohm (dB) | RFOUT tone (mV) |
|---|---|---|---|---|---|---|
| 50 ohm | 0.9508 | 0.9369 | 0.1073 | 14.77 | 13.99 | 28.17 |
| open | 0.9508 | 0.9126 | 0.2957 | 18.99 | none | 45.88 |

Open, the RFOUT tone is 4.24 dB larger, which puts the buffer's output resistance at 31 ohm, and the reading infers 4.22 dB more gain than in 50 ohm.

## The trim procedure on the model

The model is fitted from block runs on the same netlists at the tester condition. The procedure runs on the model's board with RFOUT in 50 ohm, and again with RFOUT open. S21 at 1.6 GHz is into 50 ohm at the tester condition and at the codes that each trim picks, on the model and on the extracted blocks. The open case is a listed trim case, not a test that fails: a 50 ohm termination on RFOUT is a precondition of the procedure.

| RFOUT | CAP | BIAS | r | Inferred gain (dB) | S21, model (dB) | S21, extracted (dB) | Outcome |
|---|---|---|---|---|---|---|---|
| 50 ohm | 5 | 3 | 0.0914 | 14.10 | 14.29 | 14.12 | the procedure's codes |
| open | 5 | 0 | 0.1865 | 17.10 | 12.99 | 13.03 | lands off the right code (CAP 5, BIAS 3) |
