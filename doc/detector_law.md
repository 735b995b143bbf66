# Detector law

Written by `make detector-law` (scripts/detector_law.tcl) from `signoff sim signoff/gnss_lna.toml rf` at the slow_hot, typ and fast_cold corners. Each run fits the model at the tester condition (70 C, 1.08 V) for its process and passives, with lna_core, trim_bank and bias_dac extracted and out_buffer and env_detector as schematics, and prints law_volts. That is the RFOUT amplitude per unit of the Bessel argument that makes I0(a/law_volts) - 1 equal the reading at the 14 dB target, where the reading divides by the tester's supply. The reading comes from the detector's DC transfer curve, averaged over one period of the tone (the detector's drain is filtered, so its mean current is the mean of its quasi-static current).

The trim procedure uses one constant, the tt value, 0.0476 V. A process whose own constant differs reads its gain wrong by the amount in the last column, which the trim error row carries.

| Process | Passives | law_volts (V) | Inferred gain error (dB) |
|---|---|---|---|
| ss | wcs | 0.04375 | +0.74 |
| tt | typ | 0.04765 | +0.00 |
| ff | bcs | 0.04888 | -0.22 |
