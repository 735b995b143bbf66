# snell-tone: GNSS L1 low-noise amplifier on IHP SG13G2

snell-tone is a hard-macro GNSS L1 low-noise amplifier for 1.5 to 1.7 GHz on IHP SG13G2. It is an inductively source-degenerated cascode on sg13_lv NMOS with an LC tank, trimmed by a 4-bit MIM bank, biased by a mirror with a 3-bit DAC, and followed by a source follower into 50 ohm. A square-law detector on a DC test pin lets a production tester trim the part without a network analyser. The macro runs from 1.08 to 1.32 V over -20 to 70 C.

Today every block is a first-cut transistor circuit, simulated as a schematic. Layout, extraction, the trim procedure and the Verilog-A model are still to come (see `signoff/pending`).

```
 port 1   22 pF    Lg 11.6 nH (Q 30)                        lna_core
 --o-------||--------^^^^^------ RFIN --+------------ M1 gate      M1 source -- Ls 1.6 nH (Q 10) -- VSS
   off-chip application network         |             M2 cascode, gate VCAS
                                        |             OUT ------------ Ltank 5 nH (Q 10) -- VDD
 IREF 20 uA -- bias_dac -- rppd --------+             +-- trim_bank   CAP[3:0]
               BIAS[2:0]  REF: Mref + replica cascode +-- out_buffer -- RFOUT --o port 2, 50 ohm
               VCAS: two-diode stack, MIM              |                   |
               NB: tail and detector bias             |   env_detector ---+   DET_EN
                                                          VDET (tester: 1 Mohm, 10 pF)
```

## Results

All figures come from `signoff run signoff/gnss_lna.toml` on the schematic (no layout is extracted yet), at the fixed codes CAP 4 and BIAS 0 chosen at typ. They are not trimmed results: the trim procedure does not exist yet.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| S21 at 1.6 GHz | at least 13 dB | 19.9 dB | slow_hot | schematic, rf bench |
| NF at 1.6 GHz | at most 3.0 dB | 1.20 dB | slow_hot | schematic, rf bench |
| NF at the lowest bias code | at most 3.0 dB | 1.20 dB | slow_hot | schematic, rf bench |
| Worst S11, 1.5 to 1.7 GHz | at most -9 dB | -13.4 dB | slow_hot | schematic, rf bench |
| Least mu, 0.1 to 10 GHz | above 1 | 1.059 | fast_cold | schematic, rf bench |
| Gain peak offset from 1.6 GHz | within 3% | +2.89% | fast_cold | schematic, rf bench |
| Tank resonance at CAP 15 | at most 1.36 GHz | 1.233 GHz | fast_cold | schematic, tune bench |
| Tank resonance at CAP 0 | at least 1.84 GHz | 2.042 GHz | slow_cold | schematic, tune bench |
| Whole-circuit gain, transient | at least 13 dB | 19.7 dB | slow_hot | schematic, whole bench |
| Supply current at 1.2 V, detector on | at most 10 mA | 5.94 mA | typ | schematic, whole bench |
| S21, NF and peak over ten mismatch samples | as above | 20.1 dB, 1.09 dB, +0.62% | typ | schematic, rf bench |
| Stretch: NF at typ | at most 2.5 dB | 1.07 dB | typ | schematic, rf bench |
| Model against extracted S21 | at most 0.5 dB | not measured | | no model yet |
| Stretch: IIP3 on the model | at least -10 dBm | not measured | | no iip3 bench yet |

Our own row, detector_reading, holds the detector's reading r = (VDET off - VDET on)/(VDD - VDET off) at the -35 dBm tone to at least 0.1. The same run gives 0.27 to 0.53 over the corners.

## Building and testing

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3 with scikit-rf and pytest, and `signoff`, the sign-off command installed on this machine. signoff judges what we build and we never change it. Only its last line, SIGNOFF PASS, counts as signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make test        # unit tests, then make signoff
make signoff     # signoff run on every configuration in signoff/
```

`.ci/run` installs what these use (make, tcl and patch from Debian where missing, scikit-rf and pytest in a venv under `build/`), runs `make test`, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, and `gnss_lna.sp`, the top netlist with the lumped inductors and wiring estimates |
| `models/inductor.sp` | lumped inductor with the series loss that sets its Q at 1.6 GHz |
| `benches/` | plain ngspice decks, the board fixture they share, and `measure.py`, which turns their output files into figures |
| `signoff/` | the locked limits (an unchanged copy), our configuration and the pending list |
| `tests/` | pytest of the measurement code; `tests/cases/` holds the inputs we wrote |
| `doc/` | the design review table and the log of design failures |

## Benches

Each bench drives RFIN from a 50 ohm port through a 22 pF DC block and the off-chip Lg, loads RFOUT with 50 ohm and VDET with 1 Mohm and 10 pF, feeds VDD through 1 nH and 0.2 ohm, sources IREF through 10 Mohm, and drives the code pins from the supply through 1 kohm. The CPU times below were taken with `signoff sim signoff/gnss_lna.toml BENCH --corner slow_hot` on this machine.

| Bench | Content | CPU per corner |
|---|---|---|
| tune | AC at CAP 0 and CAP 15; resonance is the peak of the tank voltage per volt across M1's gate and source | 3 s |
| rf | .sp from 0.1 to 10 GHz and across the band, .noise at 1.6 GHz at the set code and at BIAS 0 | 2 s a run, 18 s with the ten mismatch samples |
| whole | 600 ns transient, tone on at 100 ns; gain from the port-2 fundamental over the last 32 cycles, supply current over the 50 ns before the tone, detector reading after 500 ns of settling | 66 s |

A whole `signoff run` took 78 s on 8 cores (5.4 CPU minutes).
