# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Replica cascode could not saturate with VCAS on VDD
Cause: REF, the diode node of Mref and its replica cascode, sits one Vgs (about 0.5 V) above VSS, while a replica whose gate is on VDD puts its source near VDD - Vgs (0.6 to 0.85 V). The replica then runs in triode and Mref's drain falls to REF, below M1's drain, which is the mismatch the replica was meant to remove.
Fix: VCAS is made in bias_dac from two stacked diodes at a low current density, fed from VDD through an rppd and held by a MIM, so it tracks two gate-source voltages less about 0.1 V. M1 and Mref then share a drain voltage near 0.35 V that does not follow the supply.

## Buffer gain below the plan's 0.55
Cause: the follower's source sits near 0.6 V, so body effect takes about a fifth of its gm, and 3 mA gives a gm near 30 mS rather than 35 mS. The first cut (240 um follower, 256 um tail) gives 0.45 into 50 ohm at typ (scratch run of the buffer alone).
Fix: none needed for the gain rows, which keep several dB of margin; the lower gain is carried in the gain budget, and the tail choice waits for the compression runs.
