# Mirror ratio under a threshold gradient

In lna_core the input device M1 and the cascode M2 are rows of 112 fingers of 4 um, and the mirror reference Mref and its replica cascode, 3 fingers each, sit between dummies at the east end of the same rows, 31.4 um from M1's centroid. M1 runs at 40 times REF's current, and Mref cannot be split between both ends of the rows without changing the ratio, so a threshold gradient along the rows moves the mirror ratio; we take it at 1 mV per 100 um. Written by `make mirror-gradient` (scripts/mirror_gradient.tcl) from `signoff sim` on a copy of signoff/lna_core.toml with one command bench of its own, on the extracted lna_core (capacitance) at that configuration's four corners. The ratio is the lna_core deck's (benches/lna_core.sp): M1's drain current over the 20 uA fed into REF, with VCAS at 0.85 V. The centroids are those of each device's gates (poly over active) in build/layout/lna_core.gds. Because the gradient is linear and the offsets are small, each device's current moves as if its whole threshold shifted by the gradient at its own centroid, so a copy of the extracted netlist gets a DC source in series with each device's gates that lowers them by that shift relative to M1's; the fingers are found by their nets. In the + direction the threshold rises from M1 towards Mref.

| Device | Fingers | Gate centroid along the row (um) | From M1's centroid (um) | Threshold shift, + direction (mV) |
|---|---|---|---|---|
| M1 | 112 | 30.240 | 0.000 | 0.000 |
| M2 | 112 | 30.240 | 0.000 | 0.000 |
| Mref | 3 | 61.605 | 31.365 | 0.314 |
| replica | 3 | 61.605 | 31.365 | 0.314 |

| Corner | Ratio, no gradient | Ratio, + | Change, + (%) | Ratio, - | Change, - (%) |
|---|---|---|---|---|---|
| typ | 40.531 | 40.777 | +0.608 | 40.286 | -0.605 |
| slow_hot | 40.005 | 40.245 | +0.600 | 39.766 | -0.597 |
| slow_cold | 39.212 | 39.486 | +0.699 | 38.939 | -0.695 |
| fast_cold | 40.938 | 41.195 | +0.627 | 40.683 | -0.624 |

The largest change is +0.699% at slow_cold in the + direction, under 1%. With the gradient the ratio spans 38.939 to 41.195 over the corners.
