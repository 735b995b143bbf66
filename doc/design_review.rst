Design review
=============

The plan was reviewed by hand calculation before design work, and two cases were added from a second
reading. Each row gives the failing case, its severity, the fix now in the design (or the reason for
none), and the test or run that covers it. "Planned" means the test or run does not exist yet and is
listed in ``signoff/pending``.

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
     - Planned: the rf and whole rows with tester-condition codes (needs the trim procedure and the
       model). Today the benches use fixed codes chosen at typ.
   * - 2
     - ff transistors with res wcs read 0.75 dB high, and the model may sit 0.5 dB above the
       extracted S21, so a part stops at 12.75 dB real.
     - high
     - A ratiometric reading r = (VDET off - VDET on)/(VDD - VDET off) from a weak-inversion
       detector behind a coupling MIM ten times its gate capacitance. Our own row on trim_error_db.
     - The detector and the reading exist (whole.det_ratio). Planned: rf.trim_error_db, the ff with
       res wcs crossing, tcltests with the detector constant 10% and 25% off.
   * - 3
     - With Ls of 1.0 nH, Re(Zin) is about 28 ohm at BIAS 0 and slow_hot, and S11 at the band edge
       is -8.5 dB.
     - high
     - Ls sized so that Re(Zin) stays near 35 to 70 ohm over the bias codes and corners, with Lg
       taking the rest of the input resonance.
     - The s11 row. A scikit-rf test checks the S-parameter set-up at Re of 28, 50 and 80 ohm.
       Planned: S11 at all eight BIAS codes at slow_hot and fast_cold by make target.
   * - 4
     - Code 15 lands at 1.35 to 1.37 GHz at fast_cold with MIM at 0.9, against the 1.36 GHz row.
     - medium-high
     - The bank is designed for a capacitance ratio of 2.4 at typ with units of about 155 fF.
     - The tune rows at every corner. Planned: the typical-transistor crossings with bcs and wcs
       passives.
   * - 5
     - With M2's gate and the tank both on VDD behind 1 nH, the gate loop resonates near 5.6 GHz;
       mu is taken only at the picked code.
     - medium
     - VCAS is its own node with a MIM to VSS. The benches carry a bond-wire supply model.
     - The stability row. Planned: mu at every CAP and BIAS code at fast_cold as our own row, and
       the oscillation check of the trim procedure.
   * - 6
     - Mref as a plain diode sits at a different drain voltage from M1, which moves the mirror
       ratio with supply.
     - medium
     - Mref has a replica cascode matched to M2, so its drain sits at M1's drain voltage. VCAS
       tracks two gate-source voltages rather than VDD, because with VCAS on VDD the replica
       cannot saturate (REF sits only one Vgs above VSS). An rppd of about 40 ohm in Mref's
       source copies the DC drop of Ls's loss on M1's source.
     - nf_lowest_bias at slow_hot. Planned: a DC bench of I(M1)/I(REF) at 1.08 and 1.32 V.
   * - 7
     - A trim that found no BIAS code reaching 14 dB fell back to code 7 with a warning, and a CAP
       maximum on code 0 or 15 was kept.
     - medium
     - The procedure fails with a clear message in both cases.
     - Planned: two tcltests that must fail.
   * - 8
     - Rb of 10 kohm against the 22 pF DC block settles in 1.4 us, so one 100 ns reading per code
       picks the wrong code.
     - medium
     - The procedure waits 6 Rb (Cblock + Cin) after power-up and every BIAS change, and six
       detector time constants after every CAP change.
     - Planned: a make-target transient of the whole code sequence, a tcltest that the waits are
       issued.
   * - 9
     - The buffer's output resistance makes an open RFOUT read 3.3 dB high.
     - medium
     - A 50 ohm termination on RFOUT is a precondition of the procedure and the detector law.
     - The benches load RFOUT with 50 ohm. Planned: the whole circuit with RFOUT open and at
       50 ohm, the open case kept as a listed trim case.
   * - 10
     - A model resonance at -1.4% against an extracted one at +3.1% differs by only 0.42 dB at
       1.6 GHz, so model_agreement passes while the peak row fails.
     - medium
     - Tank C for each code, L and Q fitted from extracted AC runs; the rf bench prints both
       resonances.
     - The peak row. Planned: the printed resonances at codes 0, the picked code and 15.
   * - 11
     - Halving the detector load makes the trim climb codes while every rf row passes at typ.
     - medium
     - The planted fault is a coupling capacitor typed ten times too small, and trim_error catches
       a slip in either direction.
     - Planned: the faults check.
   * - 12
     - The run-time table summed wrongly and left out the faults and fits.
     - medium
     - The table is redone; each bench's CPU time is recorded in the README.
     - The README's bench table.
   * - 13
     - The noise table was at typ, while nf_lowest_bias at slow_hot and BIAS 0 binds.
     - low
     - The budget is taken at that case.
     - nf_lowest_bias at slow_hot.
   * - 14
     - A 3 mA tail puts IIP3 near -11.4 dBm at 14 dB of gain.
     - low
     - None yet. The tail choice waits for the compression runs.
     - Planned: the iip3 stretch row.
   * - 15
     - The trim error row spends the whole 1 dB between target and row, leaving nothing for the
       tester's tone level. A part reading 0.9 dB high, on a tester whose tone is 0.5 dB high,
       ships at 12.6 dB.
     - high
     - The tester's tolerances become part of the procedure: tone level at the input within
       0.25 dB and part temperature within 2 K (0.05 dB through nUT). Our trim_error_db row is
       tightened by their sum to a magnitude of at most 0.7 dB.
     - Planned with the trim procedure: rf.trim_error_db at 0.7 dB.
   * - 16
     - NB sets both the 3 mA buffer tail and the detector gate, so a detector of the same length
       sits at the tail's inversion level, about a third of the weak-inversion response.
     - high
     - The detector has its own bias branch: a 10 uA copy from NB, turned around, into a diode of
       the detector's finger width and length at a quarter of its width, which feeds the detector
       gate through the rppd.
     - whole.det_ratio, and the detector's own row in ``signoff/gnss_lna.toml``.
