Design review
=============

The plan was reviewed by hand calculation before design work, and two cases were added from a second
reading. The first transistor circuit was then reviewed by simulation at the locked corners, at the
tester condition and over the package, which gave rows 17 to 22, and a reading of the revised plan
gave rows 23 to 27. Rows 28 to 31 came from reading the signed-off design and from runs on it,
row 32 from a reading of the hard-macro plan, row 33 from a reading of the power-down plan, and
rows 34 to 38 from a reading of the plan for the sign-off's cost and the hard macro, the
command's rules and the top netlist. Row 35 also holds the earlier finding on the sign-off's run
time.
Each row gives the failing case, its severity, the fix now in the design (or the
reason for none), and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An ss part trimmed at 27 C and 1.2 V reads 14.2 dB, then gives about 12.7 dB at 70 C and
       1.08 V with the same codes.
     - high
     - The tester trims at 1.08 V and 70 C with RFOUT in 50 ohm, where gain is lowest. Every corner
       run trims at that condition and judges the rows at its own supply and temperature.
     - The rf, whole and iip3 benches fit the model at 70 C and 1.08 V for their own process and
       mismatch sample, run ``trim/trim.tcl`` on it, and judge the extracted blocks at the picked
       codes at their own corner.
   * - 2
     - ff transistors with res wcs read 0.75 dB high, and the model may sit 0.5 dB above the
       extracted S21, so a part stops at 12.75 dB real.
     - high
     - A ratiometric reading r = (VDET off - VDET on)/(VDD - VDET off) from a weak-inversion
       detector behind a coupling MIM twenty times its gate capacitance. Our own row on
       trim_error_db.
     - Our own row ``trim_error`` (rf.trim_error_db, at most 0.7 dB) at every corner and mismatch
       sample. ``make crossings`` runs ff with res wcs (``doc/crossings.md``). The tcltests offer
       the procedure synthetic parts with its constant 10% and 25% off; every such case lands off
       the right BIAS code and stays a listed miss.
   * - 3
     - With Ls of 1.0 nH, Re(Zin) is about 28 ohm at BIAS 0 and slow_hot, and S11 at the band edge
       is -8.5 dB.
     - high
     - Ls sized so that Re(Zin) stays near 35 to 70 ohm over the bias codes and corners, with Lg
       taking the rest of the input resonance.
     - The s11 row. A scikit-rf test checks the S-parameter set-up at Re of 28, 50 and 80 ohm.
       ``make s11-bias`` records S11 at all eight BIAS codes at slow_hot and fast_cold
       (``doc/s11_bias.md``).
   * - 4
     - Code 15 lands at 1.35 to 1.37 GHz at fast_cold with MIM at 0.9, against the 1.36 GHz row.
     - medium-high
     - The bank is designed on its extracted layout, with 269 fF units, a fixed 1.07 pF MIM and a
       capacitance ratio of 2.7 at typ.
     - The tune rows at every corner (1.346 GHz at CAP 15 at fast_cold). ``make crossings`` runs
       typical transistors with bcs and wcs passives.
   * - 5
     - With M2's gate and the tank both on VDD behind 1 nH, the gate loop resonates near 5.6 GHz;
       mu is taken only at the picked code.
     - medium
     - VCAS is its own node with a MIM to VSS. The benches carry a bond-wire supply model.
     - The stability row, and our own row ``stability_all_codes`` on mu at all 128 codes at every
       corner. The procedure fails a part whose tone-off reading departs from the quiescent one
       by more than 5% of its headroom (tcltests fail-4 to fail-7).
   * - 6
     - Mref as a plain diode sits at a different drain voltage from M1, which moves the mirror
       ratio with supply.
     - medium
     - Mref has a replica cascode matched to M2, so its drain sits at M1's drain voltage. VCAS
       tracks two gate-source voltages rather than VDD, because with VCAS on VDD the replica
       cannot saturate (REF sits only one Vgs above VSS). An rppd of about 88 ohm in Mref's
       source copies the DC drop of Ls's loss on M1's source.
     - nf_lowest_bias at slow_hot. The mirror bench, I(M1)/I(REF) at every code at 1.08 and
       1.32 V, with our own row ``mirror_spread`` (at most 3%), and the core's own row in
       ``signoff/lna_core.toml``.
   * - 7
     - A trim that found no BIAS code reaching 14 dB fell back to code 7 with a warning, and a CAP
       maximum on code 0 or 15 was kept.
     - medium
     - The procedure fails with a clear message in both cases, and on a missing or garbled
       reading. A part that reaches no BIAS code is a reject: the benches print
       ``trim_completed = 0`` against our own row at least 1.
     - tcltests fail-1 to fail-3 and the missing and garbled reading cases, which must fail.
   * - 8
     - Rb of 10 kohm against the 22 pF DC block settles in 1.4 us, so one 100 ns reading per code
       picks the wrong code.
     - medium
     - The procedure waits 6 Rb (Cblock + Cin) after power-up and every BIAS change, and six
       detector time constants after every CAP change.
     - ``make trim-sequence`` (``doc/trim_sequence.md``), and the tcltests on the waits issued and
       their durations.
   * - 9
     - The buffer's output resistance makes an open RFOUT read 3.3 dB high.
     - medium
     - A 50 ohm termination on RFOUT is a precondition of the procedure and the detector law.
     - The benches load RFOUT with 50 ohm. ``make rfout-open`` (``doc/rfout_open.md``) records the
       whole circuit with RFOUT open and at 50 ohm, and keeps the open case as a listed trim
       case.
   * - 10
     - A model resonance at -1.4% against an extracted one at +3.1% differs by only 0.42 dB at
       1.6 GHz, so model_agreement passes while the peak row fails.
     - medium
     - Tank C for each code, L and Q fitted from extracted AC runs; the rf bench prints both
       resonances.
     - The peak row, and the rf bench's model and extracted gain peaks at CAP 0, the picked code
       and CAP 15 (``resonance_*_ghz``).
   * - 11
     - Halving the detector load makes the trim climb codes while every rf row passes at typ.
     - medium
     - The planted fault is a coupling capacitor typed ten times too small, and trim_error catches
       a slip in either direction.
     - ``tests/faults/detector_coupling.patch`` in the faults check, aimed at ``trim_error_typ``,
       the same row at the typical corner alone.
   * - 12
     - The run-time table summed wrongly and left out the faults and fits.
     - medium
     - The table is redone; each bench's time is recorded in the datasheet.
     - The datasheet's run-time table, from a ``.ci/run`` on a clean clone at commit 42677f2
       (11.0 minutes and 57.3 CPU minutes on 8 cores).
   * - 13
     - The noise table was at typ, while nf_lowest_bias at slow_hot and BIAS 0 binds.
     - low
     - The budget is taken at that case.
     - nf_lowest_bias at slow_hot.
   * - 14
     - A 3 mA tail puts IIP3 near -11.4 dBm at 14 dB of gain.
     - low
     - The tail is 1.7 mA in the trimmed state, because the gain above the noise floor is given up
       in the buffer (``doc/failures.md``). The pin HL adds a second tail of 30 fingers, about 1.4
       mA at typ; a larger tail made the macro potentially unstable at CAP 0 and BIAS 7 with HL
       high. The stretch row is judged with HL high.
     - The iip3 stretch row (model two-tone, third-order term from schematic compression runs)
       with HL high, and ``iip3_low_dbm`` with HL low; the tail sizes tried are recorded in ``doc/failures.md``;
       ``stability_all_codes`` in both HL states.
   * - 15
     - The trim error row spends the whole 1 dB between target and row, leaving nothing for the
       tester's tone level. A part reading 0.9 dB high, on a tester whose tone is 0.5 dB high,
       ships at 12.6 dB.
     - high
     - The tester's tolerances become part of the procedure: tone level at the input within
       0.25 dB and part temperature within 2 K (0.05 dB through nUT). Our trim_error_db row is
       tightened by their sum to a magnitude of at most 0.7 dB.
     - ``trim_error`` at 0.7 dB at every corner and mismatch sample.
   * - 16
     - NB sets both the 3 mA buffer tail and the detector gate, so a detector of the same length
       sits at the tail's inversion level, about a third of the weak-inversion response.
     - high
     - The detector has its own bias branch: a 5 uA copy from NB, turned around, into a diode of
       the detector's finger width and length at a quarter of its width, which feeds the detector
       gate through the rppd.
     - The detector's own row in ``signoff/gnss_lna.toml``, ``detector_reading``: the drawn
       detector's reading at each corner in the rf bench.
   * - 17
     - With the whole macro's ground behind 0.3 nH, the output loop's current flows through the
       inductance that degenerates M1: mu 0.51 at 7.5 GHz and S11 -5.9 dB at typ.
     - high
     - Ls returns through its own pin, VSSIN, which no drawn cell touches. The board fixture carries
       the package (1 nH and 0.2 ohm on VDD, 0.3 nH and 0.1 ohm on each ground pin).
     - Every row runs with the package model; ``stability_all_codes``; ``make package``
       (``doc/package.md``).
   * - 18
     - The tank returned through the 1 nH supply bond wire, so its centre moved from 1.70 to 1.47 GHz
       over 0.5 to 2 nH, and VDD carried 44 mV peak-to-peak.
     - high
     - 98 pF of MIM from the core's rail to VSS, fed from the VDD pin through a 2 ohm rppd that damps
       the decap's resonance with the bond wire (0.5 GHz) outside the tank's loop. Tank retuned.
     - ``make package``: the peak moves by under 0.3% over 0.5 to 2 nH. The tune and peak rows.
   * - 19
     - BIAS 0 gave 19.4 to 19.9 dB at the tester condition, so the trim could only pick BIAS 0.
     - high
     - M1 runs at 0.96 to 1.63 mA (ten base units and binary legs, six turnaround outputs, REF 24 to
       41 uA), Ls 2.2 nH, Lg 11.6 nH, a 2.8 nH tank with a fixed MIM, and a 1.7 mA buffer tail. On
       the extracted blocks the 14 dB crossing lies at BIAS 3 at ss, tt and ff, with steps of 0.19
       to 0.42 dB.
     - ``make bias-sweep`` (``doc/bias_sweep.md``); ``nf_lowest_bias`` and ``s11`` at every corner.
   * - 20
     - Off trim switches, with plates held at VDD, saw 1.48 V from drain to gate at fast_cold.
     - medium
     - Plates are held from a divider at a third to a half of VDD. Each switch gate is filtered to
       VSS (20 kohm, 96 fF), so the supply's RF ripple does not add to an on switch's VDD.
     - Own rows ``switch_voltage`` (at most 1.32 V) and ``switch_junction`` (off drains above VSS)
       from the whole bench's transient.
   * - 21
     - The noise figure computation was tested only on typed numbers.
     - low
     - None in the circuit.
     - pytest: matched 3 dB and 6 dB pads at 290 K through the rf bench's own noise lines read
       within 0.05 dB.
   * - 22
     - ``make signoff`` on a clean clone failed with "No module named skrf".
     - low
     - The Makefile makes the venv under ``build/`` and puts it first on PATH for every target.
     - ``.ci/run`` calls ``make test`` alone.
   * - 23
     - Lowering M1's current with Ls fixed breaks S11 and raises NF.
     - high
     - Ls grew to 2.2 nH (2.5 nH with the pin) and Lg was set for the worst in-band S11. The current
       stops where NF at BIAS 0 reaches about 2.5 dB at the tester condition on the extracted core;
       below that the noise row binds, and the surplus gain is taken from the tank and the buffer
       instead (``doc/failures.md``).
     - ``nf_lowest_bias`` and ``s11`` at every corner; ``make bias-sweep``.
   * - 24
     - A small lossy decap in the tank's loop costs Rp and lifts the tank.
     - high
     - 98 pF with 3.4 mohm of ESR; the damping sits in the supply feed, outside the loop.
     - ``make package``, the tune rows, S21.
   * - 25
     - The detector near an inversion coefficient of 0.1 reads gain 1.7 dB low through the ideal
       law.
     - high
     - The detector runs at a quarter of the former density, and the procedure works with an
       effective constant. It moves 8% from ss to tt, more than the plan's 0.1 dB, because the
       slope factor itself moves with process (``doc/failures.md``), so each lot calibrates its
       own constant (row 28).
     - ``detector_reading``, ``trim_error`` at every corner and sample, and the tcltests with the
       constant off.
   * - 26
     - The pad and M1's body still return to VSS, closing a loop near 8.8 GHz.
     - high
     - Not needed for the codes that the trim picks: with two ground pins mu stays above 1 at each
       of them from 0.1 to 10 GHz, and over the package range with HL low. Over every code it
       stays above 1 at the codes bench's 40 points a decade, but between them it falls below 1
       at CAP 0 and BIAS 7 with HL high at fast_cold. The third pin stays unused.
     - ``stability_all_codes``; ``make package``.
   * - 27
     - A bound between any two terminals fails by construction on OUT.
     - medium
     - The bound is gate-source, gate-drain and drain-source of the trim switches, with swing.
     - ``switch_voltage`` and ``switch_junction``.
   * - 28
     - The model's detector and the procedure's constant came from the detector's DC curve, and the
       transistor detector in a transient read 18 to 25% more, so a tester would stop one to three
       BIAS codes early; the CI trim rows compared the model's reading with extracted S21 only.
     - high
     - The detector's drain is held at RF by a 2 pF MIM and its gate feed is 5 kohm, which takes
       out the drain's swing and most of the gate's rectified offset. The model's detector is
       fitted from transient block runs of the drawn detector at two tone levels, and the law
       constant is calibrated once per lot on one part with a network analyser
       (``doc/failures.md``, ``doc/detector_law.md``).
     - ``tester_trim_error`` and ``tester_trim_error_mismatch`` at every corner and sample;
       ``trim_error``; ``make detector-law``; the calibration tcltests.
   * - 29
     - Mref and its replica sit 31 um from M1's centroid, so a threshold gradient moves the mirror
       ratio, and mismatch samples model none.
     - medium
     - Mref has 3 fingers and cannot be split in halves without changing the ratio, so we ran the
       gradient instead: 1 mV per 100 um moves the ratio by at most 0.70% (slow_cold).
     - ``make mirror-gradient`` (``doc/mirror_gradient.md``); ``mirror_ratio`` on the extracted
       core.
   * - 30
     - The whole bench's gear steps read the tone 0.3 to 0.5 dB low, leaving the function row 0.10
       dB of margin at slow_hot.
     - medium
     - Trapezoidal steps of 15 ps, 0.07 dB below the converged gain at slow_hot (3.75 ps, where
       halving moves it 0.013 dB), the step error stated beside the figure.
     - ``function`` and ``function_typ``; ``make whole-step`` (``doc/whole_step.md``).
   * - 31
     - An in-situ DC step on the detector's gate calibrates the DC law, which the transistors exceed
       at this tone, so a trim calibrated that way keeps most of its error.
     - high
     - No DC step: the lot's constant comes from the tone itself, read on one part of the lot
       whose S21 a network analyser measures at the same codes, so the calibration reads the law
       that the trim uses.
     - ``tester_trim_error`` at every corner and sample; the calibration tcltests.
   * - 32
     - The hard macro had no terminals for its coils: with Ls and Ltank inside the top netlist, a
       top layout labelled only with the port table leaves M1's source without a DC path and no
       node for the coils, and leads of about 54 pH in series with Ltank take CAP 0 out of the
       tune row at slow_hot.
     - high
     - SRC, OUT and RAIL are TopMetal2 pins on the macro's west edge and VSSIN leaves the macro;
       the coils, 50 pH and 10 fF for each lead, the pad's 150 fF and the board are in
       ``benches/board.inc``, and the fixed MIM is recentred to 0.81 pF for the leads and the
       routes' inductance.
     - LVS of the macro in ``signoff/gnss_lna_macro.toml`` and every row of
       ``signoff/gnss_lna.toml`` on the extracted macro; tune_high and tune_low.
   * - 33
     - The detector's load runs from the VDD pin to VDET, where the tester's 1 Mohm draws 1.1 to
       1.3 uA with every transistor off, above the 1 uA off current; the benches' 10 Mohm beside
       IREF, returned to VDD, adds up to 0.13 uA once IREF is sunk.
     - medium
     - A PMOS switch in series with the load, opened by EN nand DET_EN; the ratio reading cancels
       its resistance. IREF's source and its resistance sit on the SoC's own supply in the
       benches, and the VDD pin's current is read through its own probe. No locked corner pairs
       fast process with heat, so the off current is recorded at ff, 1.32 V and 70 C as well.
     - Own rows ``off_current`` and ``wake_up`` at every corner on the extracted blocks;
       ``make power-down`` (``doc/power_down.md``); the planted fault that gates the load's
       switch by DET_EN alone.
   * - 34
     - The macro listed alone leaves the benches without their blocks: its extraction is flat, so
       the detector's block runs inside every fit and the mirror bench, which splits REF between
       bias_dac and lna_core, find no cell; command benches kept hierarchical probe names.
     - high
     - ``signoff/gnss_lna.toml`` lists the macro and the five blocks, each with its layout; rf,
       whole and iip3 name the macro and the detector, the mirror deck instantiates lna_core and
       bias_dac, and the board and the command benches use the flat macro's names
       (``xdut.xbank_plate0``). The schematic compression runs take a copy of the board with
       hierarchical names (``fit::schematic_board``).
     - SIGNOFF PASS of ``signoff/gnss_lna.toml`` in CI, every row on the extracted macro.
   * - 35
     - The sign-off outgrew a small machine: a clean-clone CI run at commit 021da46 took 23.6
       minutes and 122 CPU minutes on 8 cores, so a 2-core machine would need about an hour and
       leave no room for the modes and the hard macro.
     - high
     - Starting guesses for the bias nodes and rails end the operating points' gmin stepping and
       halve their iterations; the whole bench runs 60 ns, which settles the tone on RFOUT and on
       the switches (``doc/whole_length.md``); the detector's reading at each corner comes from
       the drawn detector in the rf bench; a mismatch sample runs only what its rows read; the
       coupling fault reruns one corner; the codes bench drops each code's plot; and runs of one
       bench share a fit of the same inputs, which benches do not.
     - The run-time section of ``doc/datasheet.md``: each bench's seconds per corner, and the wall
       and CPU minutes of each clean-clone ``.ci/run`` on one machine from 021da46 to the macro,
       beside the budget of 30 minutes and half of the first run's CPU time, where the macro's
       run on a slower machine exceeds both; ``tests/shared.test`` for the shared fits.
   * - 36
     - Planted faults would never reach the macro: they rebuilt only the changed block's GDS, so a
       bank whose MSB has 4 units would still read tune_low from the old macro.
     - medium
     - Every fault's build is ``make build/layout/gnss_lna.gds``, which remakes the changed block
       and then the macro from it. The coupling fault's patch keeps the detector's IN at the
       block's west edge, where the macro's RFOUT route lands, so the faulted macro still matches
       its schematic.
     - The faults check of ``signoff/gnss_lna.toml``: the MSB, coupling and load-switch faults,
       each caught on the rebuilt macro.
   * - 37
     - VSS joined only through the substrate: every block taps the substrate, and extraction and
       LVS join grounds that both tap it, so a block whose VSS strap is missing passes LVS and is
       simulated with a perfect ground.
     - high on silicon
     - VSS is a metal grid from the pin on the macro's south edge to every block: the core's
       Metal5 plane, trunks on Metal5 down the west and east sides, the channel's strip over the
       gate route, and Metal1 straps between the core's tie ring and the bank's. Our rule script's
       VSS.metal check traces Cont and metal from every contacted substrate tie to the top cell's
       VSS label, with no diffusion or substrate in the trace.
     - ``make rules`` on the blocks and the macro; the pytests of the rule, one with a cut strap;
       the planted fault ``tests/faults/macro_vss_strap.patch`` in
       ``signoff/gnss_lna_macro.toml``, which LVS passes and VSS.metal catches.
   * - 38
     - The tank's loop inside the macro has no inductance budget: extraction carries none, and a
       150 um by 10 um top-metal route has about 0.1 nH, which would use up CAP 0's margin at
       slow_hot while CI passed.
     - medium
     - The bank sits on the core's OUT sheet with its OUT strip, the RAIL pin's route lands on
       the decap's plates, and the bank's VSS returns to the core's plane on two short paths. The
       benches carry 50 pH for the OUT route, 50 pH for the RAIL route and 30 pH for the VSS
       return, estimated from their drawn length and width (``doc/datasheet.md``), beside the
       50 pH leads, and the fixed MIM is recentred for them.
     - tune_high, tune_low and stability on the extracted macro with the leads and route
       inductance in the benches; resonance_cap0 in ``signoff/gnss_lna_macro.toml``.
