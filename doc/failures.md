# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Replica cascode could not saturate with VCAS on VDD
Cause: REF, the diode node of Mref and its replica cascode, sits one Vgs (about 0.5 V) above VSS, while a replica whose gate is on VDD puts its source near VDD - Vgs (0.6 to 0.85 V). The replica then runs in triode and Mref's drain falls to REF, below M1's drain, which is the mismatch the replica was meant to remove.
Fix: VCAS is made in bias_dac from two stacked diodes at a low current density, fed from VDD through an rppd and held by a MIM, so it tracks two gate-source voltages less about 0.1 V. M1 and Mref then share a drain voltage near 0.35 V that does not follow the supply.

## Buffer gain below the plan's 0.55
Cause: the follower's source sits near 0.6 V, so body effect takes about a fifth of its gm, and 3 mA gives a gm near 30 mS rather than 35 mS. The first cut (240 um follower, 256 um tail) gives 0.45 into 50 ohm at typ (scratch run of the buffer alone).
Fix: none needed for the gain rows, which keep several dB of margin; the lower gain is carried in the gain budget, and the tail choice waits for the compression runs.

## Input match too low with the first core sizes
Cause: with M1 at 640 um and M2 at 320 um, the pad and M1's Miller-multiplied gate-drain overlap diluted the degeneration, and Re(Zin) fell to 34 to 42 ohm, with S11 near -10 dB at slow_hot and BIAS 0 (scratch runs of the core alone).
Fix: M1 and M2 are both 120 fingers of 4 um, so the wide cascode cuts the Miller term and M1 takes a larger share of Cgs. Ls is 1.6 nH and Lg is 11.6 nH, placed by the worst in-band S11 because the input reactance is lopsided about 1.6 GHz. Re(Zin) is now 41 to 53 ohm.

## S11 reached -9.1 dB with 5 pF on VCAS
Cause: OUT couples into M2's gate through its gate-drain capacitance, and 5 pF on VCAS left enough of that swing on the gate to load the input at fast_cold and BIAS 7.
Fix: 16 pF of MIM from VCAS to VSS inside the core, beside M2. Worst S11 in the core's own runs went to -11.9 dB.

## Mirror ratio 4.5 to 9% low
Cause: the Ls model's series loss is also a DC resistance, so M1's source sits 4 to 7.5 mV above VSS while Mref's does not.
Fix: an rppd of about 40 ohm in Mref's source copies that drop at 1/40 of the current. In the core's own runs this held the ratio within about 3% of 40 at every code and corner.

## Plain long NMOS mirror legs moved with their drains
Cause: long devices in weak inversion have a high output conductance here, and REF moved by up to 8% over the legs' drain range.
Fix: every unit is a self-cascoded pair, 2u/2u under 20u/1u with a common gate, which holds the legs within about 1.2% from 0.4 to 0.8 V. The upper device uses 10 um fingers, because 4 um fingers left a 2% narrow-width error.

## VCAS left its window at the process corners
Cause: the rppd-fed stack current rises about six times from slow_cold to fast_cold, so wide-finger stack diodes moved VCAS too far.
Fix: stack diodes of 0.3 um fingers at a low current density, whose narrow-width shift raises Vgs more at ss than at ff. This holds M1's drain between 0.33 and 0.37 V at BIAS 0 over the corners.

## Turnaround headroom at slow_hot
Cause: with 4u/2u PMOS the turnaround's Vsg reached 0.71 V at slow_hot and BIAS 7, which left the legs 0.044 V of margin.
Fix: 8u/3u PMOS units, with Vsg at 0.66 V or less. The leg switches were widened to 2 um so that they drop less than 20 mV.

## Trim plates held at VSS forward biased
Cause: an off plate follows about 80% of the OUT swing, and held at VSS it dipped to -164 mV at slow_hot with 200 mV peak on OUT.
Fix: each plate is held at VDD through 100 kohm of rppd. The junction stays reverse biased by 0.91 V or more, and the off-state capacitance falls from 0.49 to 0.43 pF. The cost is VDD/100 kohm for each group that is on, and off switches now see up to 1.48 V at fast_cold, which stays open in `signoff/pending`.
