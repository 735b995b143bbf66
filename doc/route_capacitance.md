# Route capacitance

Written by `make route-capacitance` (scripts/route_capacitance.tcl) from `signoff extract` of the macro and of each block, capacitance only. A net's wiring is the sum of the extracted capacitors on it, to ground and coupling alike; the route is the macro's wiring on the net less the blocks' own wiring on the ports that it joins, so it holds the drawn routes and what the blocks' edges gain from their neighbours.

| Net | Block ports | Macro (fF) | Blocks (fF) | Route (fF) | Budget (fF) |
|---|---|---|---|---|---|
| RFIN | lna_core GATE, bias_dac GATE | 144.6 | 105.2 | 39.4 | 50 |
| OUT | lna_core OUT, trim_bank OUT, out_buffer IN | 326.1 | 293.5 | 32.6 | 40 |
| RFOUT | out_buffer RFOUT, env_detector IN | 74.2 | 56.9 | 17.3 | 30 |
