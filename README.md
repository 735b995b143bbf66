# snell-tone: GNSS L1 low-noise amplifier on IHP SG13G2

snell-tone is a hard-macro GNSS L1 low-noise amplifier for 1.5 to 1.7 GHz on IHP SG13G2. It is an inductively source-degenerated cascode on sg13_lv NMOS with an LC tank, trimmed by a 4-bit MIM bank, biased by a mirror with a 3-bit DAC, and followed by a source follower into 50 ohm. A square-law detector on a DC test pin lets a production tester trim the part without a network analyser. The macro runs from 1.08 to 1.32 V over -20 to 70 C. Its codes are static pins driven by the SoC. Two mode pins, EN and HL, turn the macro off and raise the buffer's tail for high linearity; the only logic in the macro is an inverter or a NAND gate in each block that they reach.

The product is one hard macro, the cell gnss_lna, 410 by 600 um: a short Magic script (`layout/gnss_lna.tcl`) places the five blocks, each drawn in Magic from the kit's device generators, draws the routes between them by hand, labels the pins on the macro's edges and writes its LEF abstract. Every bench of the whole part simulates the macro's flat extraction, routes included. A Verilog-A model (`models/gnss_lna.va`, compiled by OpenVAF) is fitted from runs of the extracted macro at every corner, its detector from transient runs of the drawn detector, and the production trim procedure (`trim/trim.tcl`) runs on it at the tester condition with the law constant of the part's lot; the picked codes are then applied to the extracted macro, and the drawn detector's own transient reading at those codes is held to the gain it infers. `doc/datasheet.md` gives every figure with its source.

The macro has no RTL and no OpenROAD flow: its codes are static pins, its only logic is the mode pins' inverters and the detector's NAND gate, and the SoC's register file that drives them is not part of it.

```
 port 1   22 pF    Lg 11.6 nH (Q 30)         gnss_lna (the macro)
 --o-------||--------^^^^^--+-- RFIN --+------------ M1 gate   M1 source -- SRC -- lead -- Ls 2.2 nH (Q 10) -- VSSIN
   off-chip network, pad    |          |             M2 cascode, gate VCAS
   and ESD 150 fF ----------+          |             OUT -------------- OUT -- lead --+
 IREF 20 uA -- bias_dac -- rppd -------+             +-- trim_bank, fixed 0.81 pF      Ltank 2.8 nH (Q 10)
               BIAS[2:0]  REF: Mref + replica cascode +-- out_buffer -- RFOUT --o port 2, 50 ohm
               VCAS: two-diode stack, MIM              |                   |
               NB: tail and detector bias             |   env_detector ---+   DET_EN
               EN: power-down in every block              VDET (tester: 1 Mohm, 10 pF)
                                                      HL: the buffer's second tail
 VDD -- 2 ohm rppd -- RAIL, 98 pF MIM to VSS inside lna_core -- RAIL -- lead --+
 Each lead is 50 pH and 10 fF; the OUT and RAIL leads also carry the macro's own route inductance.
```

## Pins and package

The macro is 410 by 600 um. Places are in um from its lower-left corner, as in its LEF (`build/layout/gnss_lna.lef`, written by `layout/gnss_lna.tcl` with Magic's `lef write`); each pin's metal runs from the edge into the macro.

| Pin | Layer | Edge, place | Function |
|---|---|---|---|
| RFIN | TopMetal2 | west, y 268 to 274 | RF input from the SoC's pad (DC-blocked off chip); M1's gate and the bias feed |
| SRC | TopMetal2 | west, y 277.8 to 283.8 | M1's source, to Ls |
| OUT | TopMetal2 | west, y 292.4 to 299 | the tank node, to Ltank |
| RAIL | TopMetal2 | west, y 248 to 262 | the on-chip rail after the 2 ohm feed, to Ltank's other end |
| HL | Metal4 | west, y 310 to 310.5 | high linearity when high: the buffer's second tail adds about 1.4 mA at typ; the trim is done with HL low |
| CAP[0:3] | Metal4 | west, y 486.75, 488.75, 490.75 and 492.75, 1 um each | tank code, 0 is the highest frequency |
| EN | Metal4 | north, x 119 to 119.5 | power on when high; low turns off every current from VDD, sinks IREF to VSS and holds M1's gate and VCAS at VSS |
| RFOUT | TopMetal2 | north, x 124.8 to 129.8 | buffer output into 50 ohm |
| VDET | Metal5 | north, x 172.8 to 180.2 | detector reading, for the tester's 1 Mohm and 10 pF |
| DET_EN | TopMetal2 | north, x 195.57 to 198.57 | detector on when high |
| VDD | TopMetal2 | north, x 219 to 225 | 1.08 to 1.32 V; feeds RAIL through a 2 ohm rppd, and the detector's load |
| IREF | TopMetal2 | north, x 335.05 to 338.05 | 20 uA into the pin |
| BIAS[0:2] | Metal4 | east, y 331.1, 330.4 and 329.7, 0.3 um each | bias code, 0 is the lowest current |
| VSS | TopMetal2 | south, x 28 to 342.2 | ground of every block, a metal grid from this pin to each block |

The coils and Lg stay outside the macro. Ls runs from SRC to VSSIN, a package pin that returns Ls alone, and Ltank from OUT to RAIL. An integrator's leads from SRC, OUT and RAIL to their coils must each stay within 50 pH and 10 fF, the budget that the benches carry. The benches also carry the inductance of the macro's own routes, which extraction leaves out: 50 pH from the OUT pin to the bank, 50 pH from the RAIL pin to the decap and 30 pH of the bank's VSS return to the decap, all in the tank's loop (`doc/datasheet.md` gives the estimate). The SoC's pad with its ESD, 150 fF on RFIN, is the SoC's and sits on the benches' board.

The benches carry a package model: 1 nH and 0.2 ohm on VDD, and 0.3 nH and 0.1 ohm from each ground pin (VSS and VSSIN) to the board's ground, which the ports reference. The tank's RF current returns through the 98 pF decap, whose resonance with the supply bond wire (near 0.5 GHz) is damped by the 2 ohm feed outside the tank's loop. `make package` (`doc/package.md`, extracted macro, fixed codes CAP 4 and BIAS 7 with HL low) swept the supply bond over 0.5, 1 and 2 nH and each ground over 0, 0.3 and 0.6 nH at typ and fast_cold. mu stays at 1.042 or more over 0.1 to 10 GHz at CAP 4 and BIAS 7 with HL low, so we state that range for the codes that the trim picks, with HL low. At a 2 nH bond with 0.6 nH on each ground, low CAP codes and HL high make the macro potentially unstable. With 0.3 nH on each ground, the supply bond moves the gain peak by 0.3% at most; over the whole sweep it moves by up to 1.9%.

## Trim

The tester holds the part at 70 C and 1.08 V with RFOUT in 50 ohm and applies -35 dBm at 1.6 GHz. `trim/trim.tcl` steps CAP at BIAS 0 for the largest detector reading, then steps BIAS up to the first code whose inferred gain reaches 14 dB, with the waits that the gate bias and the detector need. The reading becomes gain through one constant, the detector law's, which follows the detector's slope factor and so moves with process. It is calibrated once per lot (`trim::calibrate`): on one part of the lot the tester runs the CAP step, a network analyser measures S21 at the picked CAP and BIAS 0, and the reading there gives the lot's constant, which the procedure then uses for every part of the lot. A constant more than 15% from the characterised tt value fails the lot (`doc/detector_law.md`). The procedure fails on a missing or garbled reading, a CAP maximum at either end, no BIAS code reaching the target, and an oscillating part, and the calibration on a missing or garbled reading or S21. Its tcltests (`tests/trim.test`) offer it synthetic parts and calibration readings; the cases where it lands off the right code, all with its constant 10% or 25% off, are printed as listed misses and do not fail CI.

In CI each of the rf, whole and iip3 benches fits the model at the tester condition for its own process and mismatch sample, calibrates its lot, runs the procedure on the model, and judges the extracted macro at the picked codes at its own corner. A nominal part is its own lot's calibration part, and a mismatch sample is trimmed with the constant of its process's nominal part. The rf bench also drives the drawn detector alone at RFOUT with the tone that the extracted macro gives at the picked codes, through the buffer's fitted output resistance, and holds the gain that its reading infers to extracted S21 (own row tester_trim_error). At each corner it drives the drawn detector the same way at the corner's own supply and temperature, with the tone that the extracted macro gives there, for the own row detector_reading. Runs of one bench that fit the same netlist at the same condition share the fit (`fit::shared_model`): slow_hot and slow_cold meet the same tester condition, and a mismatch sample's lot is calibrated on its process's nominal part, which the typical run fits. The first run to need a fit does it in its own folder and the others read it there; benches share none.

## Results

All figures come from `signoff run signoff/gnss_lna.toml` in the clean-clone `.ci/run` that the datasheet's run-time section records, after the trim, with the macro simulated from its flat extraction (capacitance, routes between blocks included) and the coils, leads and route inductance on the board; its spec group passed every row (SIGNOFF PASS on every configuration). `doc/datasheet.md` gives them per corner, with the model's figures and the untrimmed spread.

| Row | Limit | Worst | At |
|---|---|---|---|
| S21 at 1.6 GHz | at least 13 dB | 14.34 dB | slow_hot |
| NF at 1.6 GHz | at most 3.0 dB | 2.35 dB | slow_hot |
| NF at BIAS 0 | at most 3.0 dB | 2.35 dB | slow_hot |
| Worst S11, 1.5 to 1.7 GHz | at most -9 dB | -12.31 dB | typ |
| Least mu, 0.1 to 10 GHz | above 1 | 1.109 | fast_cold |
| Gain peak offset from 1.6 GHz | within 3% | +2.32% | typ |
| Tank resonance at CAP 15 | at most 1.36 GHz | 1.322 GHz | fast_cold |
| Tank resonance at CAP 0 | at least 1.84 GHz | 1.883 GHz | slow_hot |
| Whole-circuit gain, transient | at least 13 dB | 14.14 dB (15.29 dB at typ) | slow_hot |
| Supply current at 1.2 V, detector on, the typical part's pick | at most 10 mA | 3.11 mA (CAP 4, BIAS 1) | typ |
| Model S21 against extracted S21 | at most 0.5 dB | 0.12 dB | fast_cold |
| S21, NF and peak over ten mismatch samples | as above | 15.19 dB, 1.94 dB, +2.35% | typ |
| Stretch: NF at typ | at most 2.5 dB | 1.88 dB | typ |
| Stretch: IIP3 on the model, HL high | at least -10 dBm | -12.63 dBm, missed (-16.14 dBm with HL low) | slow_cold |

Our own rows, from the same run:

| Row | Limit | Worst | At |
|---|---|---|---|
| trim_completed, the trim on the model finds a BIAS code reaching 14 dB | at least 1 | 1 | every corner |
| trim_error, gain inferred from the model's reading with the lot's constant against extracted S21 at the tester condition | at most 0.7 dB | 0.32 dB | slow_hot, slow_cold |
| tester_trim_error, the same from the drawn detector's transient reading | at most 0.7 dB | 0.001 dB | typ |
| tester_trim_error_mismatch, the same over ten mismatch samples | at most 0.7 dB | 0.011 dB | typ |
| detector_reading, r = (VDET off - VDET on)/(VDD - VDET off) at the -35 dBm tone, on the drawn detector driven as the macro drives it | at least 0.1 | 0.130 | slow_hot |
| switch_voltage, largest gate-source, gate-drain or drain-source voltage of a trim switch with the tone on | at most 1.32 V | 1.319 V | fast_cold |
| switch_junction, lowest drain voltage of an off trim switch | at least 0 V | 0.40 V | slow_cold |
| stability_all_codes, least mu over all 128 codes with the package, HL low and high, at the codes bench's 40 points a decade from 0.1 to 10 GHz | above 1 | 1.026 (CAP 0, BIAS 7, HL high); between those points mu falls below 1 at that code at fast_cold, and every code that the trim picks stays above 1 | fast_cold |
| mirror_spread, I(M1)/I(REF) over the eight codes from 1.08 to 1.32 V | at most 3% | 2.71% | fast_cold |
| off_current, the VDD pin's current with EN low, from a transient that starts on (off_current_typ, the same at typ alone, for the planted fault) | at most 1 uA | 0.267 uA | slow_hot |
| wake_up, from EN rising until the VDD pin's current and VCAS stay within 1% | at most 5 us | 2.23 us | slow_cold |

The lots' constants in this run are 0.04133 V at ss, 0.04477 V at tt and 0.04588 V at ff; one constant for every process would have read an ss part about 0.7 dB high (`doc/detector_law.md`, recorded on the blocks before the macro). With its lot's constant, the gain that the drawn detector's reading infers lies within 0.011 dB of extracted S21 at every corner and sample.

The macro and each drawn block have a configuration of their own, with DRC, LVS, extraction and one row; the macro's also checks its LEF. The figures below come from `signoff run signoff/NAME.toml` in the same run, on the extracted layouts:

| Cell | Area (um2) | Row | Limit | Over the corners |
|---|---|---|---|---|
| gnss_lna (`signoff/gnss_lna_macro.toml`) | 246,000 (410 by 600 um) | tank resonance at CAP 0 and BIAS 0 with the leads and route inductance | at least 1.84 GHz | 1.883 to 1.988 GHz |
| lna_core | 89,170 | mirror ratio with VCAS at 0.85 V | 38.8 to 41.2 | 39.2 to 40.9 |
| trim_bank | 19,750 | capacitance ratio, code 15 over code 0 | at least 2.0 | 2.90 to 3.09 |
| bias_dac | 18,897 | least rise of REF from one code to the next | at least 0.5 uA | 2.38 to 2.44 uA |
| out_buffer | 8,108 | voltage gain into 50 ohm at 1.6 GHz, HL low | at least 0.44 | 0.463 to 0.502 |
| env_detector | 16,462 | reading r of a 27.7 mV tone on IN | 0.095 to 0.25 | 0.117 to 0.204 |

The macro places the blocks with the core at its south, the bank turned over the core's OUT sheet so that its OUT strip rises from it, the buffer beside the bank with its input facing the core, the detector's coupling capacitors over the buffer's RFOUT plate, and the bias DAC turned so that GATE, REF and NB face the buffer. The routes run in the channel between the core and the blocks above it: OUT on TopMetal2, the gate route and the bias DAC's 0.3 um feed on Metal3 under a VSS Metal5 shield where top-metal routes cross, REF on Metal4 and the rail on TopMetal1. Our rule script (`scripts/rules.py`, `make rules`) measures LU.b, wide-metal spacing and VSS.metal on the macro and each block; VSS.metal traces Cont and metal alone from every contacted substrate tie to the top cell's VSS label, since LVS joins grounds through the substrate.

![gnss_lna](doc/gnss_lna_layout.png)

A threshold gradient of 1 mV per 100 um along lna_core's rows moves the mirror ratio by at most 0.70% (`make mirror-gradient`, `doc/mirror_gradient.md`), because Mref and its replica sit 31 um from M1's centroid.

![lna_core](doc/lna_core_layout.png) ![trim_bank](doc/trim_bank_layout.png) ![bias_dac](doc/bias_dac_layout.png) ![out_buffer](doc/out_buffer_layout.png) ![env_detector](doc/env_detector_layout.png)

## Building and testing

The project needs ngspice 45 with the kit's OSDI models, OpenVAF, Magic, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3, Tcl, and `signoff`, the sign-off command installed on this machine. signoff judges what we build and we never change it. Only its last line, SIGNOFF PASS, counts as signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make test        # unit tests, our layout rule script, then make signoff
make signoff     # the layouts, then signoff run on every configuration in signoff/
```

Both make their own Python environment under `build/venv` (numpy, scikit-rf, pytest and klayout from PyPI) and put it first on PATH, and compile the model with OpenVAF into `build/models`. `make test` runs the pytests, the tcltests of the trim procedure and of the fit register, our layout rule script and every configuration. `.ci/run` installs make, tcl and patch from Debian where missing, runs `make test`, and prints `signoff/pending`.

These make targets write the records in `doc/` and run outside CI: `package`, `bias-sweep`, `crossings`, `detector-law`, `untrimmed`, `s11-bias`, `rfout-open`, `trim-sequence`, `mirror-gradient`, `whole-step`, `power-down`, and `plots` (which also installs matplotlib into the venv and runs `views` first). `make views` writes the Touchstone views with noise parameters under `build/views/`. `make route-capacitance` writes `doc/route_capacitance.md`. `make whole-step`, `make plots` (with `make views`) and `make package` were run again on the macro. The records of `bias-sweep`, `crossings`, `detector-law`, `untrimmed`, `s11-bias` and `rfout-open` were not: they were written before the macro, on the blocks extracted one by one and joined by the former top netlist with its wiring estimates, which each names as "every block extracted". `mirror-gradient` runs on lna_core alone. `power-down` was run again on the macro; its tone run and `trim-sequence` take the board on the schematics, with the copy that names the blocks' nodes hierarchically (`fit::schematic_board`), as the iip3 bench's compression runs do. `trim-sequence` was not run again: a start on the new board stopped in its third segment with ngspice's "timestep too small" at the input port, which we have not pursued, so its record stands at its earlier commit. `trim-sequence` runs on the schematics of all five blocks: on the extracted macro its 13.4 us of tone would take about 3.7 CPU hours and its settled runs about 5.8 more. Each record names the netlists it used.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, and `gnss_lna.sp`, the macro's netlist and LVS schematic: the five blocks and nothing else |
| `layout/` | one Magic Tcl script per drawn block, `gnss_lna.tcl`, which places them, routes and pins the macro and writes its LEF, `draw.tcl` with the drawing procedures they source, and `picture.py`, which draws the PNGs in `doc/` |
| `models/` | the lumped inductor with the series loss that sets its Q at 1.6 GHz, and the macro's Verilog-A model |
| `trim/trim.tcl` | the production trim procedure, for the tester or the model |
| `benches/` | plain ngspice decks, the board fixture with the coils, their leads, the SoC's pad and the package model (and its copy around the model), the command benches (`rf.tcl`, `whole.tcl`, `iip3.tcl`), the model fit from block runs (`model_fit.tcl`), the tester on the model (`model_tester.tcl`), and `measure.py` and `linearity.py`, which turn output files into figures |
| `scripts/` | the Tcl drivers of the record targets, their crossing corners and decks, `views.py`, which fits the noise parameters and writes the Touchstone views, `route_capacitance.tcl`, which writes the routes' extracted capacitance, and `rules.py`, our measure of LU.b, wide-metal spacing and VSS through metal |
| `signoff/` | the locked limits (an unchanged copy), our configurations and the pending list |
| `tests/` | pytest of the measurement code, of the views' noise fit and of the rule script, tcltests of the trim procedure and of the fit register; `tests/cases/` holds the inputs we wrote; `tests/faults/` the planted faults |
| `doc/` | the datasheet, the design review table, the log of design failures, the records, the curves and the layout pictures |

## Benches

Each bench of the whole macro instantiates its netlist on a board (`benches/board.inc`) that holds Ls from SRC to VSSIN and Ltank from OUT to RAIL, each lead 50 pH and 10 fF, the OUT and RAIL leads with the routes' inductance, and the SoC's pad of 150 fF on RFIN. It drives RFIN from a 50 ohm port through a 22 pF DC block and the off-chip Lg, loads RFOUT with 50 ohm and VDET with 1 Mohm and 10 pF, feeds VDD through the package model, sources IREF through 10 Mohm from the SoC's own supply, drives the code pins and HL from the supply through 1 kohm, and drives EN through 1 kohm from a source with 2 ns edges. A probe between the code pins' pulls and the VDD pin reads the pin's own current. rf, whole and iip3 are command benches: each fits the model, trims it, and then runs its own decks at the picked codes. Their run times per corner are in `doc/datasheet.md`.

| Bench | Content |
|---|---|
| tune | AC at CAP 0 and CAP 15; resonance is the peak of the tank voltage per volt across M1's gate and source |
| rf | model fit, lot calibration and trim at the tester condition, model fit at the corner, .sp from 0.1 to 10 GHz and across the band, .noise at the picked codes and at BIAS 0, S21, .noise and the supply current with HL high at the picked codes, model and extracted gain peaks at CAP 0, the picked code and CAP 15, and the drawn detector's transient readings at the picked codes, at the tester condition and at the corner; a mismatch sample runs only the trim, S21 across the band, .noise at 1.6 GHz and the tester-condition reading, which its rows read |
| codes | .sp from 0.1 to 10 GHz at all 128 codes, with HL low and with HL high |
| mirror | operating points at every BIAS code at 1.08 and 1.32 V, with sense sources in REF and Ls's return |
| whole | model fit, calibration and trim, then a 60 ns trapezoidal transient at 15 ps from the operating point with the tone on at 5 ns; gain from the port-2 fundamental over the last 32 cycles, supply current before the tone, trim switch voltages with the tone on (`doc/whole_length.md` shows that 35 ns of tone settles them) |
| iip3 | model fit, calibration and trim, schematic compression runs at four levels at 80 steps a cycle for the third-order term, and a two-tone on the model, with HL high for the stretch row and again with HL low |
| power | a 11.2 us transient with no tone from the on state: EN falls at 0.2 us and rises at 3.2 us through 1 kohm with 2 ns edges; the VDD pin's current over the last 0.5 us off, and the time from EN rising until that current and VCAS stay within 1% of the on state; at CAP 0, BIAS 0 and HL low, and at CAP 15, BIAS 7 and HL high |

## Planted faults

Each fault of `signoff/gnss_lna.toml` builds with `make build/layout/gnss_lna.gds`, which remakes the changed block and then the macro from it, so every fault is judged on the rebuilt macro.

| Fault | Patch | Caught by |
|---|---|---|
| trim_bank's MSB drawn and netlisted with 4 units instead of 8 | `tests/faults/trim_bank_msb.patch` | tune_low in `signoff/gnss_lna.toml` |
| lna_core drawn without its substrate ties | `tests/faults/core_ties.patch` | our rule script (LU.b), in `signoff/lna_core.toml` |
| the macro drawn without the via stack from the bias DAC's tie strip to its VSS strap; the substrate still joins the grounds, so LVS passes | `tests/faults/macro_vss_strap.patch` | our rule script (VSS.metal), in `signoff/gnss_lna_macro.toml` |
| env_detector's coupling capacitor drawn and netlisted ten times too small | `tests/faults/detector_coupling.patch` | trim_error_typ in `signoff/gnss_lna.toml`, trim_error at the typical corner alone (the lot's constant falls outside its window, so the lot is refused, and the characterised constant then reads the part low) |
| env_detector's load switch gated by DET_EN alone, both inputs of its NAND drawn and netlisted on DET_EN | `tests/faults/detector_load_switch.patch` | off_current_typ in `signoff/gnss_lna.toml`, off_current at the typical corner alone (with EN low and DET_EN high the tester's 1 Mohm draws 1.1 to 1.3 uA from VDD through the load; in our run of the fault at every corner the pin drew 1.64 to 2.03 uA) |
