# snell-tone: GNSS L1 low-noise amplifier on IHP SG13G2

snell-tone is a hard-macro GNSS L1 low-noise amplifier for 1.5 to 1.7 GHz on IHP SG13G2. It is an inductively source-degenerated cascode on sg13_lv NMOS with an LC tank, trimmed by a 4-bit MIM bank, biased by a mirror with a 3-bit DAC, and followed by a source follower into 50 ohm. A square-law detector on a DC test pin lets a production tester trim the part without a network analyser. The macro runs from 1.08 to 1.32 V over -20 to 70 C. Its codes are static pins driven by the SoC, so the macro holds no logic of its own.

lna_core, trim_bank and bias_dac are drawn in Magic from the kit's device generators and simulated from their extracted layouts; out_buffer and env_detector stay schematic with wire-load estimates. The trim procedure and the Verilog-A model are still to come (see `signoff/pending`), so the benches run one fixed pair of codes.

```
 port 1   22 pF    Lg 11.6 nH (Q 30)                        lna_core
 --o-------||--------^^^^^------ RFIN --+------------ M1 gate      M1 source -- Ls 2.2 nH (Q 10) -- VSSIN
   off-chip application network         |             M2 cascode, gate VCAS
                                        |             OUT ------------ Ltank 2.8 nH (Q 10) -- RAIL
 IREF 20 uA -- bias_dac -- rppd --------+             +-- trim_bank   CAP[3:0], fixed 1.11 pF
               BIAS[2:0]  REF: Mref + replica cascode +-- out_buffer -- RFOUT --o port 2, 50 ohm
               VCAS: two-diode stack, MIM              |                   |
               NB: tail and detector bias             |   env_detector ---+   DET_EN
                                                          VDET (tester: 1 Mohm, 10 pF)
 VDD -- 2 ohm rppd -- RAIL, 98 pF MIM to VSS inside lna_core
```

## Pins and package

| Pin | Function |
|---|---|
| VDD | 1.08 to 1.32 V; feeds the on-chip rail RAIL through a 2 ohm rppd |
| VSS | ground of every block |
| VSSIN | return of Ls alone, bonded on its own; no drawn cell touches it |
| RFIN, RFOUT | RF input (DC-blocked off chip) and buffer output into 50 ohm |
| IREF | 20 uA into the pin |
| CAP[3:0], BIAS[2:0], DET_EN | static codes, 0 is the highest tank frequency and the lowest current |
| VDET | detector reading, for the tester's 1 Mohm and 10 pF |

The benches carry a package model: 1 nH and 0.2 ohm on VDD, and 0.3 nH and 0.1 ohm from each ground pin to the board's ground, which the ports reference. The tank's RF current returns through the 98 pF decap, whose resonance with the supply bond wire (near 0.5 GHz) is damped by the 2 ohm feed outside the tank's loop. `make package` (`doc/package.md`, extracted blocks, fixed codes) swept the supply bond over 0.5, 1 and 2 nH and each ground over 0, 0.3 and 0.6 nH at typ and fast_cold. mu stays at 1.09 or more over 0.1 to 10 GHz everywhere, so the macro is stable with a supply bond of 0.5 to 2 nH and each ground pin at up to 0.6 nH. With 0.3 nH on each ground, the supply bond moves the gain peak by under 0.3%; over the whole sweep it moves by up to 1.7%.

## Bias range

The bias code is the trim's lever on gain. `make bias-sweep` (`doc/bias_sweep.md`) steps BIAS at the tester condition (1.08 V, 70 C) at each process's CAP code of peak gain, with the three drawn blocks extracted. The 14 dB crossing falls at BIAS 3 for ss, tt and ff, and every step is 0.18 to 0.42 dB. NF at BIAS 0 is 2.45 to 2.53 dB there. M1 runs at 0.96 to 1.63 mA; below that the noise row binds, so the surplus gain is taken from the tank and the buffer instead (`doc/failures.md`). A typical part would pick CAP 5 and BIAS 3, where the supply current at 1.2 V and typ is 3.30 mA with the detector on (`signoff sim signoff/gnss_lna.toml rf --corner typ --at cap_code=5 --at bias_code=3`, extracted).

## Results

All figures come from `signoff run signoff/gnss_lna.toml` (run by `make test`) with lna_core, trim_bank and bias_dac extracted (capacitance) and out_buffer and env_detector as schematics, at the fixed codes CAP 4 and BIAS 7. They are not trimmed results: the trim procedure does not exist yet, and with one CAP code at every corner the peak row is missed at fast_cold.

| Row | Limit | Worst | At |
|---|---|---|---|
| S21 at 1.6 GHz | at least 13 dB | 13.59 dB | fast_cold |
| NF at 1.6 GHz | at most 3.0 dB | 1.85 dB | slow_hot |
| NF at BIAS 0 | at most 3.0 dB | 2.45 dB | slow_hot |
| Worst S11, 1.5 to 1.7 GHz | at most -9 dB | -10.27 dB | fast_cold |
| Least mu, 0.1 to 10 GHz | above 1 | 1.094 | fast_cold |
| Gain peak offset from 1.6 GHz | within 3% | +6.87%, missed (needs the trim) | fast_cold |
| Tank resonance at CAP 15 | at most 1.36 GHz | 1.346 GHz | fast_cold |
| Tank resonance at CAP 0 | at least 1.84 GHz | 1.857 GHz | slow_hot |
| Whole-circuit gain, transient | at least 13 dB | 13.96 dB (15.56 dB at typ) | fast_cold |
| Supply current at 1.2 V, detector on | at most 10 mA | 3.70 mA at BIAS 7 | typ |
| S21, NF and peak over ten mismatch samples | as above | 15.09 dB, 1.60 dB, +2.83% | typ |
| Stretch: NF at typ | at most 2.5 dB | 1.58 dB | typ |
| Model against extracted S21 | at most 0.5 dB | not measured | no model yet |
| Stretch: IIP3 on the model | at least -10 dBm | not measured | no iip3 bench yet |

Our own rows, from the same run:

| Row | Limit | Worst | At |
|---|---|---|---|
| detector_reading, r = (VDET off - VDET on)/(VDD - VDET off) at the -35 dBm tone | at least 0.1 | 0.132 | fast_cold |
| switch_voltage, largest gate-source, gate-drain or drain-source voltage of a trim switch with the tone on | at most 1.32 V | 1.318 V | fast_cold |
| switch_junction, lowest drain voltage of an off trim switch | at least 0 V | 0.407 V | slow_cold |
| stability_all_codes, least mu over all 128 codes with the package | above 1 | 1.094 | fast_cold |
| mirror_spread, I(M1)/I(REF) over the eight codes from 1.08 to 1.32 V | at most 3% | 2.70% (ratio 38.8 to 40.4 over the corners) | typ |

Each drawn block has a configuration of its own, with DRC, LVS, extraction and one row. The figures below come from `signoff run signoff/NAME.toml` in the same `make test`, on the extracted layouts:

| Block | Size (um) | Row | Limit | Over the corners |
|---|---|---|---|---|
| lna_core | 314 x 284 | mirror ratio with VCAS at 0.85 V | 38.8 to 41.2 | 39.2 to 40.9 |
| trim_bank | 198 x 100 | capacitance ratio, code 15 over code 0 | at least 2.0 | 2.62 to 2.76 |
| bias_dac | 156 x 121 | least rise of REF from one code to the next | at least 0.5 uA | 2.38 to 2.44 uA |

![lna_core](doc/lna_core_layout.png) ![trim_bank](doc/trim_bank_layout.png) ![bias_dac](doc/bias_dac_layout.png)

## Building and testing

The project needs ngspice 45 with the kit's OSDI models, Magic, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3, Tcl, and `signoff`, the sign-off command installed on this machine. signoff judges what we build and we never change it. Only its last line, SIGNOFF PASS, counts as signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make test        # unit tests, our layout rule script, then make signoff
make signoff     # the layouts, then signoff run on every configuration in signoff/
```

Both make their own Python environment under `build/venv` (numpy, scikit-rf, pytest and klayout from PyPI) and put it first on PATH. `.ci/run` installs make, tcl and patch from Debian where missing, runs `make test`, and prints `signoff/pending`. `make package`, `make bias-sweep` and `make crossings` write the records in `doc/` and run outside CI. At the crossings (`doc/crossings.md`) every rf row is met at each crossing's own code of peak gain; at the fixed codes, ff at 1.08 V and 70 C falls to 12.4 dB, which stays in `signoff/pending` until the trim exists.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, and `gnss_lna.sp`, the top netlist with the lumped inductors and the wiring estimates between blocks |
| `layout/` | one Magic Tcl script per drawn block, and `picture.py`, which draws the PNGs in `doc/` |
| `models/inductor.sp` | lumped inductor with the series loss that sets its Q at 1.6 GHz |
| `benches/` | plain ngspice decks, the board fixture with the package model, and `measure.py`, which turns their output files into figures |
| `scripts/` | the Tcl drivers of the record targets, their crossing corners, and `rules.py`, our measure of LU.b and wide-metal spacing |
| `signoff/` | the locked limits (an unchanged copy), our configurations and the pending list |
| `tests/` | pytest of the measurement code and of the rule script; `tests/cases/` holds the inputs we wrote; `tests/faults/` the planted faults |
| `doc/` | the design review table, the log of design failures, the records and the layout pictures |

## Benches

Each bench of the whole macro drives RFIN from a 50 ohm port through a 22 pF DC block and the off-chip Lg, loads RFOUT with 50 ohm and VDET with 1 Mohm and 10 pF, feeds VDD through the package model, sources IREF through 10 Mohm, and drives the code pins from the supply through 1 kohm. The times below are wall-clock seconds per run in the `make test` run above, with up to eight runs at once on 8 cores, so they are close to CPU seconds.

| Bench | Content | Seconds per corner |
|---|---|---|
| tune | AC at CAP 0 and CAP 15; resonance is the peak of the tank voltage per volt across M1's gate and source | 4 to 7 |
| rf | .sp from 0.1 to 10 GHz and across the band, .noise at 1.6 GHz at the set code and at BIAS 0 | 4 to 13 |
| codes | .sp from 0.1 to 10 GHz at all 128 codes | 210 to 460 |
| mirror | operating points at every BIAS code at 1.08 and 1.32 V, with sense sources in REF and Ls's return | 15 to 22 |
| whole | 600 ns transient, tone on at 100 ns; gain from the port-2 fundamental over the last 32 cycles, supply current over the 50 ns before the tone, detector reading after 500 ns of settling, trim switch voltages with the tone on | 460 to 480 |

The whole `make test` took 9.0 minutes on 8 cores (56 CPU minutes).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| trim_bank's MSB drawn and netlisted with 4 units instead of 8 | `tests/faults/trim_bank_msb.patch` | tune_low in `signoff/gnss_lna.toml` |
| lna_core drawn without its substrate ties | `tests/faults/core_ties.patch` | our rule script (LU.b), in `signoff/lna_core.toml` |
