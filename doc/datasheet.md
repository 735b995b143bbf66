# snell-tone GNSS L1 LNA: datasheet

snell-tone is a hard-macro low-noise amplifier for GNSS L1 (1.5 to 1.7 GHz) on IHP SG13G2. An inductively source-degenerated cascode on sg13_lv NMOS drives an LC tank, a 4-bit MIM bank trims the tank, a mirror with a 3-bit DAC sets the input device's current, and a source follower drives 50 ohm. A weak-inversion detector on the DC pin VDET lets a production tester trim the part with one 1.6 GHz tone and a voltmeter. The codes are static pins driven by the SoC; EN turns the macro off and HL raises the buffer's current for high linearity. After trim it gives at least 13 dB of gain at 3.0 dB noise figure or better from 1.08 to 1.32 V over -20 to 70 C.

## Pins

The macro is one cell, gnss_lna, 410 by 600 um. README gives each pin's layer and place; the LEF abstract (`build/layout/gnss_lna.lef`) is written from the layout by `layout/gnss_lna.tcl`.

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V; the core, bank, bias and buffer run from the on-chip rail RAIL behind a 2 ohm feed and 98 pF of decoupling, the detector's load from the pin |
| VSS | ground | every block, through a metal grid |
| RFIN | RF in | gate of the input device, from the SoC's pad; DC-blocked off chip |
| SRC | RF | the input device's source, to the source inductor |
| OUT | RF | the tank node, to the tank coil |
| RAIL | RF, supply | the on-chip rail, to the tank coil's other end |
| RFOUT | RF out | follower output, DC-blocked on chip, for a 50 ohm load |
| IREF | current in | 20 uA into the pin |
| CAP[3:0] | CMOS in | tank code, 0 is the highest frequency |
| BIAS[2:0] | CMOS in | bias code, 0 is the lowest current |
| DET_EN | CMOS in | detector on when high |
| EN | CMOS in | power on when high; low turns off every current from VDD, sinks IREF to VSS and holds M1's gate and VCAS at VSS |
| HL | CMOS in | high linearity when high: the buffer's second tail adds about 1.4 mA at typ; the trim is done with HL low |
| VDET | DC out | detector reading, for the tester's 1 Mohm and 10 pF |

## Application circuit and package

RFIN is driven from 50 ohm through a 22 pF DC block and an off-chip 11.6 nH inductor (Q 30), through the SoC's pad with its ESD, taken as 150 fF. RFOUT drives 50 ohm. The source inductor (2.2 nH) from SRC to VSSIN, a package pin that returns it alone, and the tank coil (2.8 nH) from OUT to RAIL are lumped models outside the macro (Q 10). Each lead from SRC, OUT or RAIL to its coil is 50 pH and 10 fF in the benches, and an integrator's leads must stay within that. Every figure below includes the package model: 1 nH and 0.2 ohm on VDD, and 0.3 nH and 0.1 ohm from each ground pin (VSS and VSSIN) to the board's ground. `make package` (`doc/package.md`, extracted macro, fixed codes CAP 4 and BIAS 7 with HL low) sweeps the supply bond over 0.5 to 2 nH and each ground over 0 to 0.6 nH at typ and fast_cold. mu stays at 1.042 or more over 0.1 to 10 GHz at CAP 4 and BIAS 7 with HL low, so we state that range for the codes that the trim picks, with HL low. At a 2 nH bond with 0.6 nH on each ground, low CAP codes and HL high make the macro potentially unstable.

Extraction gives the macro's routes their capacitance but no inductance, so the benches carry an estimate of the tank loop's own routes in series with the OUT and RAIL leads. Each estimate takes a straight bar of the route's drawn length l, width w and thickness t (Grover): L = (mu0 l / 2 pi) (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l), with mu0 / 2 pi = 0.2 pH/um.

| Route | Drawn | L (pH) | In the benches |
|---|---|---|---|
| OUT pin to the bank's OUT strip, TopMetal2 | 77 um long, about 7 um wide, 3 um thick | 50 | OUT lead, 50 + 50 pH |
| RAIL pin to the decap's plates, TopMetal2 | 87 um long, 14 um wide, 3 um thick | 50 | RAIL lead, 50 + 80 pH |
| The bank's VSS return to the decap, two Metal5 and Metal1 paths in parallel | 84 and 93 um long | 36 and 48, 21 together | RAIL lead, taken as 30 |

The leads and routes add 230 pH to the tank's 2.8 nH, so the fixed MIM is 0.81 pF, sized on the extracted macro so that CAP 0 at slow_hot (1.883 GHz) and CAP 15 at fast_cold (1.322 GHz) sit 2.3 and 2.8% inside their rows.

The extracted routes between the blocks stay within their budgets (`make route-capacitance`, `doc/route_capacitance.md`, the macro's extraction less the blocks' own on the same ports):

| Net | Route capacitance (fF) | Budget (fF) |
|---|---|---|
| RFIN, the gate route and the bias DAC's feed | 39.4 | 50 |
| OUT, the tank node across core, bank and buffer | 32.6 | 40 |
| RFOUT, buffer to detector and pin | 17.3 | 30 |

## Production trim

The tester holds the part at 70 C and 1.08 V with RFOUT in 50 ohm, where gain is lowest, and applies -35 dBm at 1.6 GHz. The reading is r = (VDET off - VDET on)/(VDD - VDET off), tone off against tone on, and it becomes gain through the detector law's constant, which follows the detector's slope factor and moves with process (7 to 8% from ss to tt). Each lot therefore calibrates its own constant on one part. The tester's steps, in order:

| Step | What the tester does | Where |
|---|---|---|
| 1 | Once per lot, on one part: power up, run the CAP step below, and with a network analyser measure S21 at 1.6 GHz at the picked CAP and BIAS 0. The lot's constant is the RFOUT amplitude that S21 implies over I0⁻¹(1 + r) of the reading taken there. A constant more than 15% from the characterised 0.04474 V fails the lot. | `trim::calibrate` |
| 2 | On every part: power up with EN and HL low and DET_EN high, take EN high and wait 5 us, the wake-up's limit, then read VDET with the tone off (the quiescent reading). | `trim::run` |
| 3 | Step CAP from 0 to 15 at BIAS 0, waiting 0.64 us after each step, read VDET with the tone off and on, waiting 0.64 us after each switch of the tone, as after a CAP step, and keep the code of the largest r. | `trim::run` |
| 4 | Step BIAS up from 0, waiting 1.9 us after each step, read VDET with the tone off and on as in step 3, and keep the first code whose gain, inferred from r with the lot's constant, reaches 14 dB. | `trim::run`, `-law_volts` |
| 5 | Write the CAP and BIAS codes into the SoC's register file for life. | |

The procedure fails on a missing or garbled reading, a CAP maximum at code 0 or 15, no BIAS code reaching 14 dB, and a tone-off reading that departs from the quiescent one by more than 5% of its headroom; the calibration fails on a missing or garbled reading or S21, a reading that shows no tone, and a constant outside its window. RFOUT must be terminated: with RFOUT open the reading infers about 4.2 dB too much gain (`doc/rfout_open.md`).

In CI the procedure runs on the Verilog-A model, fitted at the tester condition for each corner's process and mismatch sample. Each nominal corner part is its own lot's calibration part, and each mismatch sample is trimmed with the constant of the nominal part of its process, measured at the sample's own CAP. The picked codes are applied to the extracted macro at that corner's own supply and temperature, and the drawn detector's transient reading at the picked codes is held to extracted S21 (tester_trim_error).

The lots' constants in the sign-off run of the next section are below. The codes that the procedure picked in that run are given under the trimmed results.

| Corner | Process, passives | Lot constant (V) |
|---|---|---|
| typ, and its ten mismatch samples | tt, typical | 0.04477 |
| slow_hot, slow_cold | ss, wcs | 0.04133 |
| fast_cold | ff, bcs | 0.04588 |

## Trimmed results

All figures in this section and the next come from `signoff run signoff/gnss_lna.toml` in the clean-clone `.ci/run` of the run-time section, after the trim above; its spec group passed every row (SIGNOFF PASS on every configuration). "Extracted" means the macro simulated from its flat extraction (capacitance), routes between blocks included, with the coils, leads and route inductance on the board. "Model" means the Verilog-A model.

| Figure | Specification | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| S21 at 1.6 GHz (dB) | at least 13 | 15.27 | 14.34 | 15.58 | 16.46 | extracted, .sp |
| NF at 1.6 GHz (dB) | at most 3.0 | 1.88 | 2.35 | 1.71 | 1.68 | extracted, .noise |
| NF at BIAS 0 (dB) | at most 3.0 | 1.98 | 2.35 | 1.71 | 1.68 | extracted, .noise |
| Worst S11, 1.5 to 1.7 GHz (dB) | at most -9 | -12.31 | -13.60 | -14.67 | -13.17 | extracted, .sp |
| Least mu, 0.1 to 10 GHz | above 1 | 1.135 | 1.168 | 1.160 | 1.109 | extracted, .sp |
| Least mu over all 128 codes, HL low and high, at the codes bench's 40 points a decade (between those points mu falls below 1 at CAP 0 and BIAS 7 with HL high at fast_cold, and every code that the trim picks stays above 1) | our row, above 1 | 1.094 | 1.105 | 1.100 | 1.026 | extracted, .sp |
| Gain peak offset from 1.6 GHz (%) | within 3 | +2.32 | -1.20 | -1.13 | +0.00 | extracted, .sp |
| Tank resonance at CAP 0 (GHz) | at least 1.84 | 1.933 | 1.883 | 1.884 | 1.988 | extracted, AC |
| Tank resonance at CAP 15 (GHz) | at most 1.36 | 1.261 | 1.208 | 1.208 | 1.322 | extracted, AC |
| Whole-circuit gain, transient (dB) | at least 13 | 15.29 | 14.14 | 15.33 | 16.32 | extracted, transient |
| Supply current, detector on (mA) | at most 10 at typ | 3.11 | 2.76 | 2.66 | 3.22 | extracted, operating point |
| Model S21 against extracted S21 (dB) | at most 0.5 | 0.06 | 0.03 | 0.05 | 0.12 | model and extracted |
| Trim error on the model, inferred against extracted S21 at the tester condition (dB) | our row, at most 0.7 | 0.06 | 0.32 | 0.32 | 0.28 | model and extracted |
| Trim error on the drawn detector, inferred against extracted S21 at the tester condition (dB) | our row, at most 0.7 | 0.001 | 0.000 | 0.000 | 0.000 | extracted, transient |
| Detector reading at the -35 dBm tone | our row, at least 0.1 | 0.174 | 0.130 | 0.306 | 0.290 | drawn detector (extracted), transient at the corner, RFOUT at the tone that extracted S21 gives |
| Off current, EN low (uA) | our row, at most 1 | 0.214 | 0.267 | 0.222 | 0.157 | extracted, transient |
| Wake-up from EN rising (us) | our row, at most 5 | 1.99 | 2.20 | 2.23 | 1.78 | extracted, transient |
| Stretch: NF at typ (dB) | at most 2.5 | 1.88 | | | | extracted, .noise |
| Stretch: IIP3 with HL high (dBm) | at least -10 | -12.49 | -11.60 | -12.63 | -12.40 | model two-tone, cubic from schematic compression |

The picked codes are CAP 4 and BIAS 1 at typ, CAP 4 and BIAS 0 at slow_hot and slow_cold, and CAP 6 and BIAS 0 at fast_cold. Over ten fixed-seed mismatch samples at typ, S21 is 15.19 to 15.87 dB, NF 1.83 to 1.94 dB, the gain peak -0.92 to +2.35%, and the trim error on the drawn detector at most 0.011 dB. The model rows are judged at the corners alone, so the samples skip the corner's model fit. The trim switches see at most 1.319 V between any two terminals with the tone on, and their drains stay at least 0.40 V above VSS. The mirror's spread over the eight codes and the supply range is 2.02 to 2.71% over the corners.

With the leads and routes the tank's impedance and gain rose, so the slow corners now reach 14 dB at BIAS 0 and trim there, and their NF rose to 2.35 dB at slow_hot. The typical part's gain peak sits 2.32% above 1.6 GHz, where CAP 4 and CAP 5 straddle the band's centre at the tester's condition.

The whole-circuit gain comes from a 60 ns trapezoidal transient at 15 ps steps with 55 ns of tone, within 0.005 dB of the former 600 ns bench after 500 ns of tone (`doc/whole_length.md`). At slow_hot, 7.5 ps gives 14.212 dB and 3.75 ps 14.229 dB against 14.135 dB at 15 ps (`make whole-step`, `doc/whole_step.md`, extracted macro, on the 60 ns bench), so the figures above are about 0.1 dB low. IIP3 misses the stretch row even with HL high (next section).

## Modes

EN low turns the macro off: the VCAS stack's feed, the NB feed, the REF turnaround, the buffer's tails, the detector and its load, and the bank's hold divider all lose their path from VDD. IREF's 20 uA, the SoC's, is sunk to VSS, M1's gate follows REF to VSS through the gate feed, and VCAS is held at VSS. The detector's load has a switch of its own, opened by EN nand DET_EN, so the tester's 1 Mohm on VDET draws nothing from VDD in power-down. VCAS comes from a stack at about 27 uA, which settles in about 0.1 us, so the part wakes within the time that the gate's 12 kohm feed needs to charge the off-chip 22 pF DC block. HL high switches a second tail of 30 fingers beside the buffer's tail; the trim is done with HL low, and HL only adds gain.

The power bench (extracted, no tone) starts in the on state, takes EN low at 0.2 us and high again at 3.2 us through 1 kohm with 2 ns edges. The off current is the VDD pin's mean over the last 0.5 us off, and the wake-up the time from EN's midpoint until the pin's current and VCAS stay within 1% of the on state. Each row takes the worse of two code sets: CAP 0, BIAS 0 and HL low, and CAP 15, BIAS 7 and HL high, both with DET_EN high.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| Off current, CAP 0 BIAS 0 HL low (uA) | at most 1 | 0.214 | 0.267 | 0.222 | 0.157 | extracted, transient |
| Off current, CAP 15 BIAS 7 HL high (uA) | at most 1 | 0.133 | 0.148 | 0.102 | 0.109 | extracted, transient |
| Wake-up, CAP 0 BIAS 0 HL low (us) | at most 5 | 1.99 | 2.20 | 2.23 | 1.78 | extracted, transient |
| Wake-up, CAP 15 BIAS 7 HL high (us) | at most 5 | 1.77 | 1.89 | 1.89 | 1.60 | extracted, transient |

The off current is still falling at the end of its window: the buffer's DC-block plates charge through the follower's subthreshold current, a tail that decays as the inverse of time. The gate leakage of the code pins' switches is the SoC drivers' current, not the VDD pin's, and the benches read the pin through its own probe. `make power-down` (`doc/power_down.md`) adds ff at 1.32 V and 70 C, which no locked corner gives, and the gain of a -35 dBm tone as the part wakes.

With HL high, at each corner's picked codes:

| Figure | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|
| IIP3, HL low (dBm) | -14.49 | -14.57 | -16.14 | -14.87 | model two-tone, cubic from schematic compression |
| IIP3, HL high (dBm) | -12.49 | -11.60 | -12.63 | -12.40 | model two-tone, cubic from schematic compression |
| S21 at 1.6 GHz, HL low (dB) | 15.27 | 14.34 | 15.58 | 16.46 | extracted, .sp |
| S21 at 1.6 GHz, HL high (dB) | 15.85 | 15.02 | 16.21 | 17.34 | extracted, .sp |
| NF at 1.6 GHz, HL low (dB) | 1.88 | 2.35 | 1.71 | 1.68 | extracted, .noise |
| NF at 1.6 GHz, HL high (dB) | 1.86 | 2.30 | 1.67 | 1.68 | extracted, .noise |
| Supply current, HL low (mA) | 3.11 | 2.76 | 2.66 | 3.22 | extracted, operating point |
| Supply current, HL high (mA) | 4.55 | 4.03 | 3.89 | 4.83 | extracted, operating point |

HL adds 1.44 mA at typ, 2.0 to 3.5 dB of IIP3 and 0.6 to 0.9 dB of S21, short of the stretch row's -10 dBm. With HL high the IIP3 is 0.5 to 0.9 dB lower on the macro, with its leads and routes and the slow corners' new BIAS 0, than on the blocks alone; we have not traced how much each part takes. A second tail of 60 fingers (2.9 mA at typ) reached -9.95 dBm at typ and -10.38 dBm at slow_cold on the schematics, but made the macro potentially unstable at CAP 0 and BIAS 7 with HL high (mu 0.879 at fast_cold), where the tank looks inductive from the follower's gate just below its resonance; 36 fingers gave mu 0.991 there, and 30 fingers 1.034 on the blocks, and on the macro mu falls below 1 there between the codes bench's frequency points (`doc/failures.md`).

## Views

`make views` writes a Touchstone file for each corner, `build/views/gnss_lna_CORNER.s2p` with HL low and `gnss_lna_CORNER_hl.s2p` with HL high, at the corner's trimmed codes, from the extracted macro at the corner's own supply and temperature. The two-port runs from the board's port 1 (the 50 ohm input of the off-chip DC block and Lg) to RFOUT, with the package model, VDET on the tester's load and DET_EN high. Each file holds the S-parameters from 0.1 to 10 GHz in 397 points (version 1, RI, 50 ohm) and then the noise parameters from 1.4 to 1.8 GHz in 50 MHz steps: NFmin, the optimum source reflection and Rn over 50 ohm. The noise parameters come from .noise runs at seven noiseless source impedances (the 50 ohm match and six at a reflection of 0.5 around it, at 1.6 GHz), each giving F, fitted at each frequency to F = Fmin + Rn/Gs |Ys - Yopt|^2 by least squares, and a file is written only if every source's F lies within 0.1% of the fit. `scripts/views.py` does the fit and writes the files, and `tests/test_views.py` checks it on a matched 3 dB resistive pad behind a series inductor at 290 K, whose Fmin (2), Zopt (50 ohm less the inductor's reactance) and Rn (18.75 ohm times 1 + (wL/50)^2) are known by hand, and reads the written file back with scikit-rf.

At 1.6 GHz, from `make views` (run by `make plots`) on the macro as in the sign-off run (extracted):

| Corner | CAP | BIAS | HL | S21 (dB) | NF in 50 ohm (dB) | NFmin (dB) | Gamma_opt | Rn (ohm) |
|---|---|---|---|---|---|---|---|---|
| typ | 4 | 1 | low | 15.27 | 1.88 | 1.87 | 0.072 at -23.1 deg | 10.9 |
| typ | 4 | 1 | high | 15.85 | 1.86 | 1.85 | 0.074 at -22.3 deg | 10.9 |
| slow_hot | 4 | 0 | low | 14.35 | 2.35 | 2.34 | 0.050 at -9.6 deg | 13.5 |
| slow_hot | 4 | 0 | high | 15.02 | 2.30 | 2.29 | 0.053 at -5.9 deg | 13.3 |
| slow_cold | 4 | 0 | low | 15.58 | 1.71 | 1.70 | 0.080 at -19.0 deg | 9.7 |
| slow_cold | 4 | 0 | high | 16.21 | 1.67 | 1.66 | 0.082 at -16.4 deg | 9.6 |
| fast_cold | 6 | 0 | low | 16.46 | 1.68 | 1.67 | 0.084 at -37.9 deg | 9.5 |
| fast_cold | 6 | 0 | high | 17.34 | 1.68 | 1.67 | 0.086 at -37.4 deg | 9.5 |

At 1.6 GHz the input network is matched for noise as well as for power: the optimum source lies within a reflection of 0.09 of 50 ohm, so NF in 50 ohm is within 0.01 dB of NFmin. Toward the band's edges they part by up to about 0.25 dB (the noise plot under Curves). S21 and NF in 50 ohm equal the rf bench's at the same codes.

## Untrimmed spread

With the codes held at CAP 4 and BIAS 4 at every corner (`doc/untrimmed.md`, extracted), S21 spans 12.93 to 15.55 dB (fast_cold misses 13 dB), the gain peak -1.06 to +6.72% (fast_cold misses the 3% window), and worst S11 -9.9 to -15.8 dB. Ten mismatch samples at typ move S21 by 0.66 dB and the gain peak by 0.14%. The trim takes out the tank's spread from ss with wcs MIM to ff with bcs MIM, which no single code can cover.

## Model

`models/gnss_lna.va` has the macro's ports and reads like its equations: the SoC's pad capacitance and the gate bias resistor at RFIN, Cgs and gm for each BIAS code with the source coil and its lead in series, a factor on gm's current into the tank (fitted from the short-circuit current at OUT, it takes up what the two-element input leaves out, such as Cgd and the extracted gate route, and reads 1.2 to 1.5), the tank's coil with its leads and the routes' inductance, with the coil's loss as its Q, and a capacitance and loss for each CAP code, the rail's feed and decoupling, a follower with a third-order term on its open-circuit voltage, fitted for each HL state with the second tail's current, and the detector on RFOUT. EN low takes the core's transconductance, the follower's drive, the supply current and the detector's current to zero and opens the detector's load. The detector follows the EKV interpolation I = I_q F(x0 + v/law)/F(x0), with F(x) = ln²(1 + e^(x/2)), which is e^x in weak inversion, so a tone of amplitude a gives I_q I0(a/law) there and less where the bias point x0 nears moderate inversion. Noise enters as the gate bias resistor's and the coils' thermal noise and an input-referred channel noise 4kT gamma/gm for each BIAS code.

Every bench that needs the model fits it itself from runs of the extracted macro on its board, and of the drawn detector alone, at its own corner and sample (`benches/model_fit.tcl`): the tank's admittance between the OUT and RAIL pins at every CAP code, less the coil with its leads and the routes' inductance, the input admittance and the short-circuit current at OUT at every BIAS code, the follower's output with HL low and high, the supply current with HL high, the noise at every BIAS code, S21 at BIAS 0 and the tank code nearest 1.6 GHz, and the drawn detector's reading in a trapezoidal transient at 20 ps steps. That transient drives the detector alone at RFOUT, through the buffer's fitted output resistance into 50 ohm, first with the tone that S21 puts on RFOUT and then 3 dB above it, and the two readings fix law and x0. At the tester condition they come out as law 37.0 mV and x0 -4.1 at ss, 39.3 mV and -3.5 at tt, and 39.4 mV and -3.0 at ff. Only the trim reads the detector, so the fit for a corner's own rows leaves these runs out.

| Gain peak (GHz), model against extracted | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| CAP 0 | 1.928 / 1.934 | 1.876 / 1.880 | 1.878 / 1.883 | 1.985 / 1.991 |
| Picked code | 1.638 / 1.637 | 1.583 / 1.581 | 1.584 / 1.582 | 1.602 / 1.600 |
| CAP 15 | 1.260 / 1.257 | 1.208 / 1.205 | 1.208 / 1.205 | 1.319 / 1.316 |

## Curves

These plots come from `make plots`, which runs the rf bench once at each corner through `signoff sim` and `make views`, and draws from their run folders and files: S21 and S11 (extracted, at the picked codes), NF in 50 ohm against frequency with NFmin from the views beside it (extracted), the tank's resonance against CAP code (from the model fit's tank capacitance, fitted on the extracted bank), the detector's reading against gain at the tester condition for ss, tt and ff (the model's law fitted from the drawn detector's transient runs) with the procedure's law at the characterised constant, and the supply current against BIAS code (extracted, operating point, at each corner's own supply).

![S-parameters](s_parameters.png) ![Noise figure](noise_figure.png) ![Tank](tank.png)

![Detector](detector.png) ![Supply current](supply.png)

![gnss_lna](gnss_lna_layout.png)

![lna_core](lna_core_layout.png) ![trim_bank](trim_bank_layout.png) ![bias_dac](bias_dac_layout.png) ![out_buffer](out_buffer_layout.png) ![env_detector](env_detector_layout.png)

## Run time

We measure the sign-off as CI runs it, with `/usr/bin/time -f "%e %U %S" bash .ci/run` on a clean clone with an empty HOME, on a machine with 8 cores: one machine up to the run at ee8b4ab, and another, whose processor reports 2.0 GHz, for the run at 45531ef. CPU time is user plus system time of the run and all its children. The run at commit 021da46 is the design before the sign-off's cost was cut, and the runs at commits 42677f2 and 0f730b3 the design after it, before the modes; in the run at 42677f2 a record ran beside it on one core. The runs at commits bbe1013 and 1a15fb5 carry the modes, the power bench and its fault. The run at commit ee8b4ab signs off the hard macro: every bench on the macro's flat extraction, the macro's own configuration with its DRC, LVS, extraction, LEF, row and planted fault, and the compression runs at 80 steps a cycle; the figures in this datasheet come from it, and `make signoff` at commit 51313ea, before the last layout and fault changes, whose spec group gave the same values to every digit that the sign-off prints (its coupling fault then could not run, which the change to that fault's patch mended).

| Run | Wall (min) | CPU (min) |
|---|---|---|
| `.ci/run` at commit 021da46 | 23.6 | 122.2 |
| `.ci/run` at commit 42677f2 | 11.0 | 57.3 |
| `.ci/run` at commit 0f730b3, nothing beside it | 10.5 | 56.1 |
| `.ci/run` at commit bbe1013, nothing beside it | 17.7 | 105.2 |
| `.ci/run` at commit 1a15fb5, nothing beside it | 13.9 | 81.1 |
| `.ci/run` at commit ee8b4ab, the hard macro, nothing beside it | 21.1 | 121.6 |
| `.ci/run` at commit 45531ef, the same design on the other machine, nothing beside it | 32.9 | 185.0 |

At ee8b4ab the macro's run stays within the 30 minutes on 8 cores and under half of the first run's 310 CPU minutes, the budget of the fourth revision; a 2-core machine needs about 61 minutes. It costs 40 CPU minutes more than the run at 1a15fb5. Seconds per run at ee8b4ab, read from the first and last files that each run wrote, with up to eight runs at once: rf 277, 186, 199 and 197 at typ, slow_hot, slow_cold and fast_cold, and 124 to 260 for the samples; whole 262, 188, 188 and 191; iip3 608, 557, 546 and 548; codes 269, 157, 196 and 185; power 94, 87, 88 and 83; tune 20 to 22; mirror 16 to 21; the coupling fault 225, the load-switch fault 83 and the MSB fault 24. The spec group took 973 s and the faults 227 s. The iip3 bench takes half of the rise: its compression runs went from 40 to 80 steps a cycle once the leads were on the board (`doc/failures.md`). The rest is spread over the benches that run the whole macro, by 20 to 50% each; we have not split it between the macro's flat extraction, its routes and leads, and the eight runs that share the machine.

The run at 45531ef adds to ee8b4ab the layout script's and the fit's changes of b0eb5da, and otherwise documents and a comment, and its spec group gave the same worst figures. On its machine it took 32.9 minutes and 185 CPU minutes, over both the 30 minutes and the budget, and a 2-core machine of that speed would need about 93 minutes. Every bench took about 1.5 times as long as at ee8b4ab, read the same way: iip3 954, 861, 873 and 825 s at typ, slow_hot, slow_cold and fast_cold; rf 426, 316, 316 and 322; whole 372, 287, 304 and 288; codes 349, 225, 272 and 270; power 142, 124, 133 and 124. The spec group took 1528 s and the faults 326 s.

Between bbe1013 and 1a15fb5 the load-switch fault went from four corners of the power bench to one (off_current_typ), the model fit reads the follower with HL high at one CAP code instead of sixteen, and the rf bench's HL-high sweep went from 161 points to three; by our estimate these account for about 13 of the 24 CPU minutes, and we have not traced the rest. Seconds per run at 1a15fb5, read from the first and last files that each run wrote, with up to eight runs at once: rf 193, 156, 161 and 169 at typ, slow_hot, slow_cold and fast_cold, and 94 to 176 for the samples; whole 177, 153, 151 and 149; iip3 305, 271, 273 and 272, since its compression runs and two-tone run in both HL states; codes 186, 119, 148 and 137 over 256 code and HL settings; power 66, 59, 63 and 64; the coupling fault 162 and the load-switch fault 66. The spec group took 610 s and the faults 167 s.

Before the modes, seconds of wall-clock time per run in the runs at 021da46 and 42677f2, read from the first and last files that each run wrote, with up to eight runs at once. The gnss_lna spec group took 1145 s and 456 s, its planted faults about 240 s and 143 s.

| Bench | Content at commit 42677f2 | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| rf | model fit, calibration and trim at the tester condition, model fit at the corner, .sp and .noise at the picked codes, gain peaks at CAP 0, picked and 15, and the drawn detector's readings at the tester condition and at the corner | 250 / 150 | 113 / 150 | 134 / 155 | 283 / 155 |
| rf, ten mismatch samples | the trim, S21 across the band, .noise at 1.6 GHz and the reading at the tester condition | 89 to 161 / 93 to 105 | | | |
| whole | model fit, calibration and trim, then a 60 ns transient of every block as transistors (600 ns before) | 691 / 154 | 661 / 152 | 626 / 160 | 686 / 151 |
| iip3 | model fit, calibration and trim, model fit at the corner, four 160 ns schematic compression runs, a 300 ns model two-tone | 260 / 170 | 127 / 175 | 151 / 169 | 272 / 173 |
| codes | .sp from 0.1 to 10 GHz at all 128 codes | 139 / 64 | 106 / 54 | 457 / 67 | 381 / 59 |
| mirror | operating points at every BIAS code at 1.08 and 1.32 V | 14 / 15 | 18 / 16 | 18 / 18 | 21 / 17 |
| tune | AC at CAP 0 and CAP 15 | 18 / 13 | 5 / 12 | 6 / 13 | 24 / 11 |
| rf, coupling fault | the rf bench on the patched netlist; before at every corner, now at typ for trim_error_typ | 200 / 142 | 87 / - | 119 / - | 237 / - |
| env_detector block, at 42677f2 only | a 605 ns transient at 20 ps, the tone from 5 ns (700 ns at 15 ps, the tone from 100 ns, at 021da46) | 70 | 70 | 73 | 76 |

Each cell gives the run at 021da46, then the run at 42677f2, except in the last row. The operating points no longer fall back on gmin stepping (`doc/failures.md`), and the board's starting guesses halve their Newton iterations. The whole bench stops 55 ns after the tone, which settles RFOUT and the trim switches, and the detector's reading at each corner comes from the rf bench. A mismatch sample runs only what its rows read, and the coupling fault reruns one corner. The codes bench drops each code's plot after writing it; kept, the 128 plots doubled its time. The detector's block run steps at 20 ps, the reading's converged step (`doc/detector_law.md`), which moves its reading by 0.4%. Runs of one bench that fit the same netlist at the same condition share the fit: slow_cold reads slow_hot's fit at the tester condition, and every sample reads the typical run's fit of its nominal calibration part. The rf bench at slow_hot and slow_cold now carries the corner's detector reading that the whole bench took before, so it grew.
