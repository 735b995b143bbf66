# RFOUT open against 50 ohm

The detector senses RFOUT, which the source-follower buffer drives through an output resistance of a few tens of ohms, so its reading depends on the load on RFOUT.

Written by `make rfout-open` (scripts/rfout_open.tcl) from `signoff sim` on a copy of signoff/gnss_lna.toml with one command bench of its own, at typ's process and passives (tt, typical) and at the tester condition, 1.08 V and 70 C. Open means 1 Mohm on RFOUT in place of the 50 ohm load. The codes are those the trim procedure picks on the model with RFOUT in 50 ohm, CAP 4 and BIAS 4.

## The whole circuit on transistors

lna_core, trim_bank and bias_dac are extracted (capacitance), and out_buffer and env_detector are schematics. The transient runs to 1104 ns with the -35 dBm 1.6 GHz tone from 15 ns. VDET off is the mean before the tone, and VDET on the mean over the last 20 ns, after the procedure's own detector wait of 1089 ns (six time constants at the worst corner's detector load). r divides by the 1.08 V supply, as the tester does, and trim::gain_db infers the gain from r with the procedure's law constant of 0.0492 V. The gain and the RFOUT tone are the port-2 fundamental over the last 32 cycles.

| RFOUT | VDET off (V) | VDET on (V) | r | Inferred gain (dB) | Gain into 50 ohm (dB) | RFOUT tone (mV) |
|---|---|---|---|---|---|---|
| 50 ohm | 0.9426 | 0.9289 | 0.0997 | 14.74 | 14.17 | 28.74 |
| open | 0.9426 | 0.9033 | 0.2861 | 19.14 | none | 47.58 |

Open, the RFOUT tone is 4.38 dB larger, which puts the buffer's output resistance at 33 ohm, and the reading infers 4.39 dB more gain than in 50 ohm.

## The trim procedure on the model

The model is fitted from block runs on the same netlists at the tester condition. The procedure runs on the model's board with RFOUT in 50 ohm, and again with RFOUT open. S21 at 1.6 GHz is into 50 ohm at the tester condition and at the codes that each trim picks, on the model and on the extracted blocks. The open case is a listed trim case, not a test that fails: a 50 ohm termination on RFOUT is a precondition of the procedure.

| RFOUT | CAP | BIAS | r | Inferred gain (dB) | S21, model (dB) | S21, extracted (dB) | Outcome |
|---|---|---|---|---|---|---|---|
| 50 ohm | 4 | 4 | 0.0897 | 14.29 | 14.18 | 14.04 | the procedure's codes |
| open | 4 | 0 | 0.1834 | 17.30 | 12.56 | 12.71 | lands off the right code (CAP 4, BIAS 4) |
