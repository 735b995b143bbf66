# Time step of the whole bench

The whole bench runs the extracted macro, every block as transistors, in a 60 ns trapezoidal transient, the tone on for the last 55 ns, and takes the gain from the port-2 fundamental over the last 32 cycles. Gear steps damp the tank and read the tone low, so the bench uses trapezoidal steps of 15 ps, whose error we state here.

Written by `make whole-step` (scripts/whole_step.tcl) at slow_hot, where the function row binds: the whole bench of signoff/gnss_lna.toml as CI runs it, then the same deck at its picked codes (CAP 4, BIAS 0) with shorter steps, through `signoff sim` on a copy of the configuration.

| Step (ps) | Gain (dB) | Change from the step before (dB) |
|---|---|---|
| 15 | 14.135 |  |
| 7.5 | 14.212 | +0.077 |
| 3.75 | 14.229 | +0.017 |
