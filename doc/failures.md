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

## The tank left the band once VDD was decoupled
Cause: the first tank had tuned with the 1 nH supply bond wire in series with Ltank. With the 98 pF decap on chip the same code peaked 16% higher (2.30 GHz at CAP 0 against 2.04), and at fast_cold the detuned, high-gain stage gave a mu of 0.92 near 2 GHz.
Fix: the tank was retuned without the bond wire (see the bias range below). With the package model, mu is now lowest at the 0.1 GHz end of the sweep, 1.06 at fast_cold.

## The bias range cannot reach 14 dB through current alone
Cause: at the tester condition the first core gave 19 dB at M1 currents near 0.8 mA. Lowering the current to about 0.3 mA brought BIAS 0 to 14.9 dB, but NF at BIAS 0 rose to 3.4 dB, over the 3.0 dB row, and S11 fell to -9.1 dB. A larger Ls barely moved the gain, because Re(Zin) sits below 50 ohm at these currents.
Fix: the current stops where the noise row binds. M1 runs at 0.64 to 1.09 mA (REF 16 to 27 uA), where NF at BIAS 0 is 2.5 to 2.6 dB at the tester condition. The surplus gain is removed by a smaller coil, Ltank 2.8 nH with a fixed 1.35 pF MIM, which lowers Rp without a loss resistor and costs no current. The typical part then picks BIAS 3.

## The first bias step was 0.62 dB
Cause: with seven base units the first code adds a seventh of the current, and gain follows about 4.6 dB per neper of current here.
Fix: ten base units and a 4 of 10 turnaround. Steps are 0.21 to 0.43 dB.

## S11 at BIAS 0 reached -9.2 dB
Cause: at the lower current Re(Zin) is near 30 ohm, and the input resonance sat above the band with Lg of 11.2 nH.
Fix: Ls 2.2 nH and Lg 12.8 nH, placed by the worst in-band S11 at BIAS 0 and BIAS 7 at the tester condition and fast_cold. Worst S11 is now -12.5 dB (fast_cold, fixed codes).

## The detector reading fell below 0.1
Cause: the gain at the trim tone fell by 5 dB with the new bias range, and the reading goes with the square of the amplitude: 0.084 at typ.
Fix: a detector three times wider at half the current (nearer weak inversion) and a coupling MIM of twenty times its gate. A scratch run of the bias block and detector alone, with a 32 mV tone through 25 ohm, read 0.135 against 0.086.

## The mirror ratio sat 7 to 15% high
Cause: at the new REF currents Mref sits in weak inversion, REF is only 0.42 V, and with VCAS at 0.89 V the replica cascode ran in triode. Mref's drain sat 60 mV below M1's, and the ratio also rose with the supply (42.7 at 1.08 V to 46.1 at 1.32 V, typ). With the replica saturated a second offset remained: the replica's drain is REF while M2's is at VDD, so M2's source sits about 40 mV above the replica's, and M1's drain-induced barrier lowering adds 7%. Holding OUT at 0.45 V in the core's own bench gave 40.0, which confirmed it.
Fix: the VCAS stack runs at a sixth of its former density (four 76 kohm rppd in series, diodes of 24 and 48 fingers), which puts VCAS near 0.74 V, and M1 and M2 have 112 fingers against Mref's 3, so the finger ratio of 37.3 and the 7% offset give 40. The core's own row reads 39.2 to 40.9 on the extracted layout, and the whole mirror spreads under 3% over codes and supply.

## The extracted core lost 0.5 to 0.8 dB of noise figure
Cause: the extracted core is simulated finger by finger, with more gate capacitance than the schematic's single device, plus 25 fF from gate to cascode node in the wiring. NF at BIAS 0 rose from 2.7 to 3.2 to 3.5 dB at slow_hot, over the 3.0 dB row.
Fix: the bias floor was raised by half (six turnaround outputs: M1 at 0.96 to 1.63 mA), and the gain that this adds is given back by the buffer, whose tail fell from 3 to 1.7 mA, which also saves current. Lg went to 11.6 nH for the larger Cgs. NF at BIAS 0 is now 2.4 to 2.5 dB at the tester condition on the extracted blocks.

## The bias crossing sat at BIAS 1 once all three blocks were extracted
Cause: the extracted bias block and bank added about 0.4 dB, so BIAS 0 read 13.6 to 13.7 dB at the tester condition, and a part 0.4 dB above typical would already take BIAS 0.
Fix: the buffer tail went from 2.1 to 1.7 mA, and the crossing sits at BIAS 3 at ss, tt and ff. To keep the detector's reading at the fixed codes, its load went from 15 to 7.5 kohm: the reading is a ratio, so only the settling changes, and with the tester's 10 pF it settles fully in the whole bench's 500 ns.

## An on trim switch saw 1.3212 V
Cause: the code pins follow the VDD pin, which moves against VSS with the RF supply current, so an on switch's gate-source voltage rode 1.2 mV above the 1.32 V supply at fast_cold.
Fix: each switch gate is fed through 20 kohm with 96 fF to VSS inside the bank. The largest voltage across a switch is now the supply's DC value.

## The extracted bank left the trim range
Cause: each 18-finger switch adds about 14 fF from drain to source in its own metal, and the wiring about 6 fF a unit, so the extracted bank had 0.27 pF more at code 0 than the schematic. tune_high fell to 1.78 GHz at the slow corners.
Fix: the fixed MIM went from 30 to 27.2 um (1.35 to 1.11 pF), chosen between the two tune rows' limits on the extracted bank.

## Layout traps with the kit's Magic generators
Each of these cost a DRC or LVS run while drawing the three blocks.
- The cap_cmim generator silently clamps w and l to 30 um unless it is given wmax and lmax.
- Magic writes rppd without EXTBlock (111/0), and LVS then finds no resistor. Each script adds the EXTBlock shapes, either by a small GDS cell read with `gds readonly true` or by copying the resistor's pSD onto 111/0 after `gds write`.
- An rppd drawn with `guard 1`, or as the generator's bent snake, does not extract as one device; straight segments in series do, and LVS merges them.
- 0.3 um fingers with the generator's default vias break the metal spacing rules; they are drawn with `viasrc 0 viadrn 0 viagate 0 conn_gates 1` and wired on Metal1. The same vias on 5 um fingers double the drain-to-source coupling (27.6 against 14 fF for 18 x 5 um).
- With `conn_gates 0` the MOS generator's gate pads sit 0.08 um apart, below the 0.18 um rule.
- Metal5 wider than 30 um outside a MIM needs slits (Slt.c.M5).
- An unconnected dummy MIM fails LVS; with both plates on VSS it is dropped as a shorted dummy.

## The detector's law constant spread 8 to 10% over process
Cause: the trim turns the reading into gain through one constant, and the detector's effective n UT at the tester condition is 8.2% lower at ss than at tt and 2.6% higher at ff. The slope factor itself moves with process, so going deeper into weak inversion (a quarter of the current density) only took the spread from 9.1 to 6.7%. An ss part then reads 0.74 dB high and trims low.
Fix: the detector's current was doubled at the same density, with its load moved from the core's rail to the VDD pin, so that neither the tester's 1 uA on VDET nor the rail's feed drop takes a share of the reading. The spread itself is taken out in production: the constant is calibrated once per lot (`trim::calibrate`). The tester runs the CAP step on one part, a network analyser measures that part's S21 at the picked CAP and BIAS 0 at the tester condition, and the reading there gives the lot's constant, which the procedure uses for every part of the lot. A constant more than 15% from the characterised tt value fails the lot. On the drawn detector the lots' constants sit 7.7% below tt at ss and 2.5% above at ff (`doc/detector_law.md`), and the own row tester_trim_error holds the result on transistors.

## The model's transients stalled or read the detector low
Cause: the input-referred noise was a voltage source of zero value, and the coils were branches with ddt of their current; OpenVAF makes implicit equations of both, and ngspice stopped with "timestep too small" on them at some codes. With gear steps of 40 ps the model's tanks were also damped enough to read the detector 20% low and to move the CAP pick by one code.
Fix: the noise rides on a 1 mohm gate resistor, each coil is a gyrator with a capacitor, and the model's transients use trapezoidal steps of 20 ps, within 1% of the converged reading.

## Fitting the model expanded the extracted netlist for every code
Cause: alterparam and reset rebuild the extracted circuit, 1.7 s each, so the 24 block runs took 55 s.
Fix: the block runs change codes by altering the code pins' pull resistors, and one fit takes 21 s.

## The detector read higher in a transient than its DC law said
Cause: the model's detector law and the procedure's constant came from the detector's DC transfer curve, averaged over a tone's phase, while a transient of the detector reads r about 18% higher at typ and the tester condition, so a real tester would have trimmed 0.7 to 1.6 dB low. Scratch runs of the schematic detector alone at tt, 70 C and 1.08 V, driven at RFOUT through 31 ohm, traced three parts. First, the detector is quasi-static at 1.6 GHz: driven with an ideal tone on its gate and a fixed drain, its mean transient current equals the phase average of its DC curve to 0.01%. Second, its drain had no RF ground, so the gate's tone reached it through Cgd and the enable switch, and drain-induced lowering added about 7% to r. Third, the DC sweep let VDET fall as the current rose, which flattens the curve that a filtered drain never sees within a tone's period. A smaller part is a gate offset: the gate rectifies about 20 nA with the tone on, which the 20 kohm gate feed turned into 0.1 mV, 2% of r, settling over about 0.3 us through the coupling MIM.
Fix: a 2 pF MIM holds the detector's drain at RF, the gate feed is 5 kohm (the offset falls to a quarter and settles in about 0.1 us), and the model's detector is fitted from transient block runs of the drawn detector at two tone levels, never from a DC curve.

## The whole bench read the tone low
Cause: gear steps of 15 ps damp the tank, and the whole-circuit gain came out 0.4 dB below the trapezoidal one at slow_hot, where the function row had 0.10 dB of margin.
Fix: trapezoidal steps of 15 ps, with the step error stated beside the figure. At slow_hot 7.5 ps raises the gain by 0.061 dB and 3.75 ps by 0.013 dB more, so 15 ps reads 0.07 dB low (`doc/whole_step.md`); 7.5 ps in CI would double the whole bench's time.

## The drawn buffer took the tank to the edge of the tune row
Cause: the extracted out_buffer adds 0.3 pF of wiring, most of it on the follower's source, which OUT sees through the follower's gate, and CAP 0 fell to 1.8401 GHz at slow_hot against the 1.84 GHz row.
Fix: the fixed tank MIM went from 27.2 to 26.7 um (1.11 to 1.07 pF), which puts CAP 0 at 1.855 GHz at slow_hot and CAP 15 at 1.346 GHz at fast_cold.

## The drawn detector made every transient slow
Cause: extraction splits a transistor into its fingers, and the detector and its diode at 192 fingers of 2.7 um each came out as 459 devices. A detector block run took about 100 s, the rf bench 7 to 10 minutes a corner, and CI went past its 30 minutes.
Fix: both devices are 48 fingers of 10.8 um, at the same W/L, which extracts as 123 devices. The reading rose by 3% at every corner, which the lot calibration takes up.

## The operating points fell back on gmin stepping
Cause: the bias DAC's diodes and the turnaround are fed by currents, and from a zero start the kit's transistors sent Newton's iteration astray, most of all at the cold corners. In the clean-clone CI run at commit 021da46, ngspice printed "Dynamic gmin stepping completed" 104 times over the codes bench's 128 operating points at slow_cold and 128 times at fast_cold, and 16 times at typ; the rf, iip3, whole and mirror benches met it at every corner, and tune at typ and fast_cold. Each such operating point took several times as long, and the codes bench took 457 s at slow_cold against 106 s at slow_hot.
Fix: the board fixture gives starting guesses (.nodeset) for IREF, the bias DAC's diodes, NB, REF, VCAS, the rails, RFIN, VDET and the blocks' inner bias nodes, midway between their typ and slow_cold values or tied to the supply. Guesses read at slow_cold alone moved the stepping to slow_hot (49 of the 128 codes in the clean-clone CI run at commit 70a4ed8), and guesses for the bias DAC's inner legs brought it back at slow_cold. In scratch runs of all 128 codes' operating points at the four corners, at the tester condition for tt, ss and ff and at tt at -20 C and 1.32 V, none stepped gmin; an operating point takes 10 to 16 Newton iterations where it took 27 to 33, and the fit's operating points, admittances and noise moved by at most 4.4e-6 of their values (typ, tester condition). The mirror bench, which has no board, carries the guesses for its own nodes. In the clean-clone CI run at commit 42677f2 no operating point of the macro stepped gmin; only the drawn detector's block runs, which have no board, still did at the slow corners, three times a run.

## The sign-off ran past its budget
Cause: the whole bench ran 600 ns so that the detector's reading settled, though the gain and the trim switches settle within 30 ns of the tone (`doc/whole_length.md`); every mismatch sample ran the wide .sp, the band's .noise and BIAS 0's .noise that only the corners' rows read, and calibrated its lot with a transistor run of its own; the planted coupling fault reran trim_error at four corners; the codes bench kept a plot of every node for each of its 128 codes, which doubled its time; and slow_hot and slow_cold fitted the model at the same tester condition twice in each bench. With the operating points above, the clean-clone CI run at commit 021da46 took 23.6 minutes and 122 CPU minutes on 8 cores.
Fix: the whole bench runs 60 ns from the operating point with the tone from 5 ns, and the detector's reading at each corner comes from the drawn detector in the rf bench, driven as for tester_trim_error but at the corner; a mismatch sample runs only what its rows read, and reads its lot's calibration from the typical run's fit of the nominal part; the coupling fault aims at trim_error_typ, the same row at typ alone; the codes bench drops each plot once written; and runs of one bench share a fit of the same netlist and condition, which benches do not. The clean-clone CI run at commit 42677f2 took 11.0 minutes and 57.3 CPU minutes on the same machine, with every row, sample and fault as before.

## The cascode bias took 1.8 us a time constant to wake
Cause: VCAS came from 304 kohm into two narrow diodes at 1.5 uA, with 22 pF on the node for the cascode's RF ground, so a part waking from VCAS at VSS needed about 8 us to come within 1%, against the 5 us that duty-cycled receivers allow.
Fix: the stack runs at about 27 uA: 16.6 kohm into the same two diodes with 3 um fingers instead of 0.3 um, the same finger count, so extraction adds no devices. On the stack alone VCAS moved by -34 to +10 mV over the corners, the supply current rose by 0.8%, and mirror_spread on the schematics reads 2.02 to 2.71%. The stack settles in about 0.1 us, and on the schematics the part wakes in 1.8 to 2.2 us, set by the gate's 12 kohm feed against the off-chip 22 pF DC block. A stack ten times as wide in 0.3 um fingers would have held VCAS to 1 mV but added about 650 extracted devices to every transient.

## The hold divider's switch at the bottom would have fed the plates in power-down
Cause: a switch between the hold divider and VSS leaves HOLD at VDD when open, and each plate whose switch is on then draws about 5 uA through its 200 kohm hold resistor.
Fix: the switch sits at the top, between VDD and the divider, so that HOLD and every plate fall to VSS in power-down.

## The code pins' gate leakage counted as off current
Cause: the benches pull the code pins from the macro's VDD node, and at ff, 1.32 V and 70 C the bank's fifteen switch gates leak about 0.45 uA at CAP 15 through those pulls, which the supply source counted as the macro's (1.16 uA off at CAP 15, BIAS 7 and HL high on the schematics).
Fix: none in the circuit, since the SoC's drivers carry that current; the board reads the VDD pin's own current through a probe between the pulls and the pin, and IREF's source moved to the SoC's supply. The pin leakage is stated in the datasheet.

## The second buffer tail missed the stretch IIP3, and a larger one was unstable
Cause: the 1.7 mA tail sinks too little current on the negative half-cycles into 50 ohm. With HL high the buffer's third-order term falls, but the core's remains, so the intercept rises slowly with the tail.
Attempts at the IIP3, from `signoff sim signoff/gnss_lna.toml iip3 --corner CORNER --schematic` (the model fitted on the schematics, two tones on the model): a second tail of 36 fingers (1.7 mA more at typ) gave -11.12 dBm at typ and -11.73 dBm at slow_cold; 58 fingers gave -9.95 and -10.47 dBm; 60 fingers (2.9 mA more at typ, under the 3 mA that the mode may add) gave -10.38 dBm at slow_cold. The 60-finger tail then failed stability_all_codes in the sign-off run: mu 0.879 at fast_cold, CAP 0, BIAS 7 and HL high, at 2.0 GHz. There the tank resonates, and just below resonance it looks inductive from the follower's gate, so the follower's output resistance falls below zero once its transconductance is high enough (-0.1 ohm at 2.24 GHz on the schematics, against +19.5 ohm with HL low). A 10 ohm resistor in series with the DC block held mu at 1.08 on the schematics and, with the 60-finger tail, lifted the IIP3 to -9.97 dBm at slow_cold and -8.58 dBm at slow_hot, but it took 1 dB off the gain in both modes and put out_buffer's own gain row below its limit; a gate resistor cost as much gain before it helped. A larger base tail could win that gain back for about 1 mA more in both modes; we have not tried it.
Fix: a second tail of 30 fingers, about 1.4 mA more at typ. On the extracted blocks it gives mu 1.034 at fast_cold and 1.094 at typ over all codes with HL high, where 36 fingers gave 0.991. The stretch IIP3 stays listed with its best figure.

## The leads took CAP 0 out of the tune row
Cause: with the coils outside the macro, each lead of 50 pH and 10 fF, and the estimates of the macro's own routes (50 pH from the OUT pin to the bank, 50 pH from the RAIL pin to the decap and 30 pH of the bank's VSS return) add 230 pH to the tank's 2.8 nH. On the first drawn macro CAP 0 fell to 1.784 GHz at slow_hot against the 1.84 GHz row, and with the leads alone to 1.823 GHz.
Fix: the fixed MIM went from 26.7 to 23.3 um (1.07 to 0.81 pF), sized so that CAP 0 at slow_hot and CAP 15 at fast_cold sit about equally inside their rows: 1.882 and 1.321 GHz on the extracted macro.

## A tap to the bias DAC's supply landed on another net
Cause: the bias DAC's VDD is a thin Metal3 line and two small pads, and the first macro stacked its rail tap onto a wide Metal3 plate in the same corner of the block, which belongs to another of its nets.
Fix: the tap lands on the VDD pad at the block's top row. Our own trace of the macro's metal, which names every block port that each top-level net reaches, found it before LVS did, and LVS then matched.

## TopVia2 cuts were missing from the small via stacks
Cause: Magic writes TopVia2 only into a via area of at least 1.9 um (0.9 um cuts with 0.5 um borders), and the first stacks drew 1.2 um areas, so the DET_EN, IREF, EN and detector VDD stacks stopped at TopMetal1 and those pins reached nothing.
Fix: the point stacks draw 2.0 um of TopVia2 inside 2.6 um of TopMetal1 and 3.0 um of TopMetal2.

## The first gate route exceeded its 50 fF
Cause: the RFIN pin sat 60 um below the core's gate, and the route and the bias DAC's 200 um feed were 2 um and 0.6 um of Metal3 between Metal1 and Metal5 VSS planes: 62 fF of extracted route on RFIN.
Fix: the pin moved beside the gate, the feed is 0.3 um wide, and VSS lies over the route only where top-metal routes cross it; the Metal1 plate under the channel became four straps between the core's tie ring and the bank's. The route is now 39 fF (`doc/route_capacitance.md`).

## A VSS plate made the detector's strips too close to wide metal
Cause: a 20 by 26 um Metal1 plate joined to the detector's tie ring made the ring part of metal over 10 um wide, and the transistors' strips 0.26 um from the ring then broke our wide-metal spacing rule (0.6 um beside metal over 10 um).
Fix: the detector's VSS strap is 8 um high, under the width that the rule concerns.

## The compression runs scattered once the leads were on the board
Cause: at 40 trapezoidal steps a cycle, the leads' 50 pH and 10 fF (near 7 GHz) read the gain 1.2% high at typ with HL high and scattered the four levels by 267 ppm about the fit, beyond the 2% of the top level's compression that the fit allows, so the iip3 bench stopped.
Fix: the compression runs take 80 steps a cycle; the compression at -30 dBm agrees with 160 steps within 3e-5. In the clean-clone CI run the iip3 bench took 546 to 608 s a corner with eight runs at once, where it took 271 to 305 s.
