# snell-tone GNSS L1 LNA: datasheet

snell-tone is a hard-macro low-noise amplifier for GNSS L1 (1.5 to 1.7 GHz) on IHP SG13G2. An inductively source-degenerated cascode on sg13_lv NMOS drives an LC tank, a 4-bit MIM bank trims the tank, a mirror with a 3-bit DAC sets the input device's current, and a source follower drives 50 ohm. A weak-inversion detector on the DC pin VDET lets a production tester trim the part with one 1.6 GHz tone and a voltmeter. The codes are static pins driven by the SoC, so the macro holds no logic. After trim it gives at least 13 dB of gain at 3.0 dB noise figure or better from 1.08 to 1.32 V over -20 to 70 C.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V; the core, bank, bias and buffer run from an on-chip rail behind a 2 ohm feed and 98 pF of decoupling, the detector's load from the pin |
| VSS | ground | every block |
| VSSIN | ground | return of the source inductor alone, bonded on its own |
| RFIN | RF in | gate of the input device through the pad; DC-blocked off chip |
| RFOUT | RF out | follower output, DC-blocked on chip, for a 50 ohm load |
| IREF | current in | 20 uA into the pin |
| CAP[3:0] | CMOS in | tank code, 0 is the highest frequency |
| BIAS[2:0] | CMOS in | bias code, 0 is the lowest current |
| DET_EN | CMOS in | detector on when high |
| VDET | DC out | detector reading, for the tester's 1 Mohm and 10 pF |

## Application circuit and package

RFIN is driven from 50 ohm through a 22 pF DC block and an off-chip 11.6 nH inductor (Q 30). RFOUT drives 50 ohm. The source inductor (2.2 nH) and the tank coil (2.8 nH) are lumped models beside the drawn core (Q 10). Every figure below includes the package model: 1 nH and 0.2 ohm on VDD, and 0.3 nH and 0.1 ohm from each ground pin to the board's ground. `make package` (`doc/package.md`, extracted, fixed codes) sweeps the supply bond over 0.5 to 2 nH and each ground over 0 to 0.6 nH at typ and fast_cold, and mu stays at 1.10 or more over 0.1 to 10 GHz across that range, so that is the package range we state.

## Production trim

The tester holds the part at 70 C and 1.08 V with RFOUT in 50 ohm, where gain is lowest, and applies -35 dBm at 1.6 GHz. `trim/trim.tcl` waits after power-up (10.8 us), steps CAP from 0 to 15 at BIAS 0 with a 0.54 us wait after each step, keeps the code of the largest reading r = (VDET off - VDET on)/(VDD - VDET off), then steps BIAS up from 0 with a 1.9 us wait after each step and keeps the first code whose inferred gain reaches 14 dB. The reading becomes gain through one constant, the detector law characterised at tt and 70 C (0.04765 V, `doc/detector_law.md`). The procedure fails on a missing or garbled reading, a CAP maximum at code 0 or 15, no BIAS code reaching 14 dB, and a tone-off reading that departs from the quiescent one by more than 5% of its headroom. RFOUT must be terminated: with RFOUT open the reading infers about 4.2 dB too much gain, and a typical part trims to BIAS 0 at 13.0 dB (`doc/rfout_open.md`). A transient of the whole sequence from power-up on the schematics (`doc/trim_sequence.md`) reads every code within 0.02 to 0.14 dB of its settled reading and picks the same codes; a slow part of the detector's settling, about 300 ns, outlasts the 0.54 us wait after a CAP step.

In CI the procedure runs on the Verilog-A model, fitted at the tester condition for each corner's process and mismatch sample, and the picked codes are applied to the extracted blocks at that corner's own supply and temperature.

| Corner | Process, passives | Picked CAP | Picked BIAS | Inferred gain (dB) | Extracted S21 at the tester condition (dB) |
|---|---|---|---|---|---|
| typ | tt, typical | 5 | 3 | 14.10 | 14.12 |
| slow_hot, slow_cold | ss, wcs | 4 | 1 | 14.17 | 13.62 |
| fast_cold | ff, bcs | 6 | 3 | 14.03 | 14.20 |
| typ, ten mismatch samples | tt, typical | 5 | 2 to 4 | | |

## Trimmed results

All figures in this section come from the `signoff run signoff/gnss_lna.toml` of one `make test` (SIGNOFF PASS), after the trim above. "Extracted" means lna_core, trim_bank and bias_dac simulated from their extracted layouts (capacitance), with out_buffer and env_detector as schematics with wire-load estimates. "Model" means the Verilog-A model.

| Figure | Specification | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| S21 at 1.6 GHz (dB) | at least 13 | 15.16 | 13.62 | 14.75 | 15.91 | extracted, .sp |
| NF at 1.6 GHz (dB) | at most 3.0 | 1.83 | 2.32 | 1.69 | 1.52 | extracted, .noise |
| NF at BIAS 0 (dB) | at most 3.0 | 2.11 | 2.45 | 1.78 | 1.75 | extracted, .noise |
| Worst S11, 1.5 to 1.7 GHz (dB) | at most -9 | -14.33 | -13.84 | -14.21 | -13.37 | extracted, .sp |
| Least mu, 0.1 to 10 GHz | above 1 | 1.131 | 1.167 | 1.161 | 1.101 | extracted, .sp |
| Least mu over all 128 codes | above 1 | 1.131 | 1.167 | 1.161 | 1.101 | extracted, .sp |
| Gain peak offset from 1.6 GHz (%) | within 3 | -0.34 | -1.00 | -0.97 | +0.95 | extracted, .sp |
| Whole-circuit gain, transient (dB) | at least 13 | 14.75 | 13.10 | 14.21 | 15.77 | extracted, transient |
| Supply current at 1.2 V, detector on (mA) | at most 10 at typ | 3.30 | 2.86 | 2.76 | 3.51 | extracted, operating point |
| Model S21 against extracted S21 (dB) | at most 0.5 | 0.14 | 0.03 | 0.01 | 0.07 | model and extracted |
| Trim error, inferred against extracted S21 at the tester condition (dB) | our row, at most 0.7 | 0.03 | 0.56 | 0.56 | 0.17 | model and extracted |
| Detector reading at the -35 dBm tone | our row, at least 0.1 | 0.163 | 0.104 | 0.235 | 0.254 | extracted, transient |
| Stretch: NF at typ (dB) | at most 2.5 | 1.83 | | | | extracted, .noise |
| Stretch: IIP3 (dBm) | at least -10 | -14.66 | -14.35 | -15.69 | -15.07 | model two-tone, cubic from schematic compression |

Over ten fixed-seed mismatch samples at typ, S21 is 15.06 to 15.49 dB, NF 1.77 to 1.91 dB, the gain peak -0.36 to -0.25%, the model error at most 0.20 dB and the trim error at most 0.14 dB. The tank reaches 1.347 GHz at CAP 15 (fast_cold) and 1.858 GHz at CAP 0 (slow_hot), against 1.36 and 1.84 GHz. The trim switches see at most 1.319 V between any two terminals with the tone on, and their drains stay at least 0.40 V above VSS.

The whole-circuit gain comes from a gear transient of the extracted blocks and reads 0.5 dB below the AC S21 at slow_hot with the same codes. IIP3 misses the stretch row: the 1.7 mA buffer tail that keeps the current low limits the output swing. On the schematic the cubic term alone gives -12.8 to -14.7 dBm, and the model's two-tone is 0.3 to 0.9 dB lower because the model's gain, fitted on the extracted blocks, is higher than the schematic's.

## Untrimmed spread

With the codes held at CAP 4 and BIAS 4 at every corner (`doc/untrimmed.md`, extracted), S21 spans 12.86 to 15.59 dB (fast_cold misses 13 dB), the gain peak -0.9 to +6.9% (fast_cold misses the 3% window), and worst S11 -9.8 to -15.8 dB. Ten mismatch samples at typ move S21 by 0.84 dB and the gain peak by 0.15%. The trim takes out the tank's 7.8% spread from ss with wcs MIM to ff with bcs MIM, which no single code can cover.

## Model

`models/gnss_lna.va` has the macro's ports and reads like its equations: a pad capacitance and the gate bias resistor at RFIN, Cgs and gm for each BIAS code with the source coil in series, a factor on gm's current into the tank (fitted from the short-circuit current at OUT, it takes up what the two-element input leaves out, such as Cgd and the extracted gate wiring, and reads 1.2 to 1.5), the tank's coil with its Q and a capacitance and loss for each CAP code, the rail's feed and decoupling, a follower with a third-order term on its open-circuit voltage, and the detector as the weak-inversion law on RFOUT, I = I_q exp(v/law), whose mean is I_q I0(a/law) for a tone of amplitude a. Noise enters as the gate bias resistor's and the coils' thermal noise and an input-referred channel noise 4kT gamma/gm for each BIAS code. Every bench that needs the model fits it itself from block runs on the extracted netlists at its own corner and sample (`benches/model_fit.tcl`): the tank's admittance at OUT at every CAP code, the input admittance and the short-circuit current at OUT at every BIAS code, the follower's output, the noise at every BIAS code, and the detector's DC transfer curve averaged over a tone's phase.

| Gain peak (GHz), model against extracted | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| CAP 0 | 1.908 / 1.915 | 1.851 / 1.855 | 1.853 / 1.857 | 1.970 / 1.978 |
| Picked code | 1.596 / 1.595 | 1.586 / 1.584 | 1.587 / 1.584 | 1.616 / 1.615 |
| CAP 15 | 1.284 / 1.281 | 1.231 / 1.228 | 1.231 / 1.227 | 1.345 / 1.341 |

The detector law's constant is 0.04375 V at ss, 0.04765 V at tt and 0.04888 V at ff at the tester condition, so the one constant reads an ss part 0.74 dB high and an ff part 0.22 dB low. That spread is most of the trim error above.

The law comes from the detector's DC transfer curve. A transient of the extracted blocks at typ and the tester condition (`doc/rfout_open.md`) reads r = 0.107 for the tone that the DC law reads as 0.091, so on a real tester a part would trim about 0.7 dB lower than the model's trim shows. This is open in `signoff/pending` and in `doc/failures.md`.

## Curves

These plots come from `make plots`, which runs the rf bench once at each corner through `signoff sim` and draws from its run folders: S21 and S11 (extracted, at the picked codes), NF against frequency (extracted), the tank's resonance against CAP code (from the model fit's tank capacitance, fitted on the extracted bank), the detector's reading against gain at the tester condition for ss, tt and ff (extracted DC transfer, quasi-static) with the procedure's law, and the supply current against BIAS code (extracted, operating point, at each corner's own supply).

![S-parameters](s_parameters.png) ![Noise figure](noise_figure.png) ![Tank](tank.png)

![Detector](detector.png) ![Supply current](supply.png)

![lna_core](lna_core_layout.png) ![trim_bank](trim_bank_layout.png) ![bias_dac](bias_dac_layout.png)

## Run time

Seconds of wall-clock time per corner in a `.ci/run` on a clean clone with an empty HOME, with up to eight runs at once on 8 cores. Its figures equal those above. The whole run took 19.8 minutes (96 CPU minutes), of which the gnss_lna spec check took 15.6 minutes and its two planted faults 2.9 minutes.

| Bench | Content | Seconds per corner |
|---|---|---|
| rf | model fit and trim at the tester condition, model fit at the corner, .sp and .noise at the picked codes, gain peaks at CAP 0, picked and 15 | 59 to 217 |
| whole | model fit and trim, then a 600 ns transient of every block as transistors | 600 to 839 |
| iip3 | model fit and trim, model fit at the corner, four 160 ns schematic compression runs, a 300 ns model two-tone | 140 to 297 |
| codes | .sp from 0.1 to 10 GHz at all 128 codes | 92 to 310 |
| mirror | operating points at every BIAS code at 1.08 and 1.32 V | 18 to 28 |
| tune | AC at CAP 0 and CAP 15 | 6 to 10 |
