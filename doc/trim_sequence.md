# Trim sequence from power-up

The trim reads gain through the envelope detector on VDET, so each change must settle before its reading: the detector's load with the tester's 10 pF and the detector's gate feed after a CAP change or a tone step, the gate bias through the 22 pF DC block and the gate isolation resistor after a BIAS change, and the cascode bias after power-up. Here the whole trim runs on the transistors as the tester runs it, and each reading is compared with the settled reading at the same codes.

Written by `make trim-sequence` (scripts/trim_sequence.tcl) from `signoff sim build/sequence/sequence.toml sequence --corner typ --samples 0 --schematic --out build/sequence/run`, at commit 1810a2c. All five blocks are schematics (cells/*.sp) with the top netlist and the board of benches/board.inc, not the extracted layout: the extracted macro takes about 0.8 CPU seconds per ns of tone (the whole bench's 600 ns take 460 to 480 s), which would put the sequence's 11.4 us of tone at about 2.5 CPU hours.

The part is the typical process at 70 C and 1.08 V, with the 22 pF DC block and the off-chip Lg on RFIN, 50 ohm on RFOUT, 1 Mohm and 10 pF on VDET, and the package model. The supply ramps from 0 in 300 ns. Sources with 3 ns edges drive the code pins through the board's 1 kohm. The -35 dBm tone (11.247 mV open-circuit amplitude from 50 ohm) starts over 2 ns and stops with the tone-on reading. The codes step in the order and with the waits that trim::run issues for a part that picks CAP 4 and BIAS 4 (a recording reader answers as such a part): 10.800 us after the supply ramp, 0.541 us after each CAP change and 1.907 us after each BIAS change. The procedure issues no wait for the tone's step and leaves it to the tester; we give it the detector wait, 0.541 us. A reading is the mean VDET over the last 10 ns of its wait. The sequence lasts 38.753 us.

The transient runs in 42 segments, one for each wait, each starting from the node voltages that the last one ended with (one end of each inductor is left to the operating point, so its current starts at the DC value). Tone-on segments step at 15 ps, the others at up to 5 ns. A settled tone-off reading is the operating point at its codes. A settled tone-on reading is the mean over the last 10 ns of 1.000 us with the tone on from that operating point, with the tester's load in place; over their last 200 ns these runs moved at most 13.0 uV. Halving the step to 7.5 ps moves the tone-on reading at CAP 4 BIAS 0 after 200 ns by +383.0 uV (-0.334 dB of inferred gain); every tone-on run here steps at 15 ps, so both columns carry the same step error.

| CAP | BIAS | Off read at (us) | VDET off, read (V) | VDET off, settled (V) | VDET on, read (V) | VDET on, settled (V) | Gain, read (dB) | Gain, settled (dB) | Error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 11.100 | 0.950842 | 0.950842 | 0.949836 | 0.949832 | 3.488 | 3.505 | -0.0172 |
| 1 | 0 | 12.182 | 0.950803 | 0.950842 | 0.949447 | 0.949441 | 4.780 | 4.923 | -0.1427 |
| 2 | 0 | 13.265 | 0.950799 | 0.950842 | 0.948768 | 0.948762 | 6.529 | 6.634 | -0.1046 |
| 3 | 0 | 14.347 | 0.950792 | 0.950842 | 0.947637 | 0.947623 | 8.432 | 8.521 | -0.0884 |
| 4 | 0 | 15.430 | 0.950781 | 0.950842 | 0.945177 | 0.945164 | 10.907 | 10.965 | -0.0584 |
| 5 | 0 | 16.512 | 0.950760 | 0.950842 | 0.941454 | 0.941409 | 13.079 | 13.139 | -0.0605 |
| 6 | 0 | 17.594 | 0.950735 | 0.950842 | 0.938486 | 0.938435 | 14.248 | 14.305 | -0.0579 |
| 7 | 0 | 18.677 | 0.950733 | 0.950842 | 0.940955 | 0.940926 | 13.289 | 13.352 | -0.0633 |
| 8 | 0 | 19.759 | 0.950776 | 0.950842 | 0.945397 | 0.945373 | 10.731 | 10.804 | -0.0735 |
| 9 | 0 | 20.842 | 0.950808 | 0.950842 | 0.947449 | 0.947438 | 8.703 | 8.762 | -0.0586 |
| 10 | 0 | 21.924 | 0.950821 | 0.950842 | 0.948649 | 0.948642 | 6.820 | 6.876 | -0.0561 |
| 11 | 0 | 23.006 | 0.950828 | 0.950842 | 0.949292 | 0.949287 | 5.321 | 5.375 | -0.0537 |
| 12 | 0 | 24.089 | 0.950832 | 0.950842 | 0.949740 | 0.949736 | 3.843 | 3.899 | -0.0555 |
| 13 | 0 | 25.171 | 0.950835 | 0.950842 | 0.949988 | 0.949985 | 2.742 | 2.793 | -0.0511 |
| 14 | 0 | 26.254 | 0.950836 | 0.950842 | 0.950171 | 0.950169 | 1.693 | 1.745 | -0.0521 |
| 15 | 0 | 27.336 | 0.950838 | 0.950842 | 0.950293 | 0.950291 | 0.830 | 0.877 | -0.0476 |
| 4 | 0 | 28.418 | 0.950839 | 0.950842 | 0.945127 | 0.945164 | 10.991 | 10.965 | +0.0255 |
| 4 | 1 | 30.867 | 0.950824 | 0.950827 | 0.944605 | 0.944577 | 11.355 | 11.377 | -0.0214 |
| 4 | 2 | 33.315 | 0.950810 | 0.950813 | 0.944059 | 0.944026 | 11.707 | 11.730 | -0.0229 |
| 4 | 3 | 35.763 | 0.950796 | 0.950799 | 0.943541 | 0.943507 | 12.015 | 12.037 | -0.0219 |
| 4 | 4 | 38.211 | 0.950782 | 0.950785 | 0.943057 | 0.943020 | 12.284 | 12.306 | -0.0222 |

The quiescent reading at 11.100 us is 0.950842 V against 0.950842 V settled. The largest error is -0.1427 dB, at CAP 1 BIAS 0. Over the CAP steps the largest r falls at CAP 6 with the readings as taken and settled alike (the part the schedule was recorded for picks CAP 4; the schematics leave out the extracted bank's switch and wiring capacitance, 0.27 pF at code 0). Over the BIAS steps at CAP 4 the inferred gain stays below 14 dB up to BIAS 4, as taken and settled alike. Run on its own with the readings as taken, the procedure picks CAP 6 and BIAS 0 (14.248 dB inferred) (it leaves the simulated schedule when it asks for CAP 6 BIAS 0 with the tone off, and from there takes the sequence's latest reading at the same codes); with the settled readings it picks CAP 6 and BIAS 0 (14.305 dB inferred). The picks are the same. The run took 70.1 CPU minutes on one thread, 25.8 of them in the sequence.
