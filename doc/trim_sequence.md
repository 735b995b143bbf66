# Trim sequence from power-up

The trim reads gain through the envelope detector on VDET, so each change must settle before its reading: the detector's load with the tester's 10 pF and the detector's gate feed after a CAP change or a tone step, the gate bias through the 22 pF DC block and the gate isolation resistor after a BIAS change, and the cascode bias after power-up. Here the whole trim runs on the transistors as the tester runs it, and each reading is compared with the settled reading at the same codes.

Written by `make trim-sequence` (scripts/trim_sequence.tcl) from `signoff sim build/sequence/sequence.toml sequence --corner typ --samples 0 --schematic --out build/sequence/run`, at commit 70a4ed8. All five blocks are schematics (cells/*.sp) with the top netlist and the board of benches/board.inc, not the extracted layout: the extracted macro takes about 1 CPU second per ns of tone at 15 ps (the former 600 ns whole bench's transient took 563 to 600 s at the four corners in a clean-clone CI run at commit 021da46), which would put the sequence's 13.4 us of tone at about 3.7 CPU hours on one thread, and the settled tone-on runs at about 5.8 CPU hours more.

The part is the typical process at 70 C and 1.08 V, with the 22 pF DC block and the off-chip Lg on RFIN, 50 ohm on RFOUT, 1 Mohm and 10 pF on VDET, and the package model. The supply ramps from 0 in 300 ns. Sources with 3 ns edges drive the code pins through the board's 1 kohm. The -35 dBm tone (11.247 mV open-circuit amplitude from 50 ohm) starts over 2 ns and stops with the tone-on reading. The codes step in the order and with the waits that trim::run issues for a part that picks CAP 4 and BIAS 4 (a recording reader answers as such a part): 10.800 us after the supply ramp, 0.640 us after each CAP change and 1.907 us after each BIAS change. The procedure issues no wait for the tone's step and leaves it to the tester; we give it the detector wait, 0.640 us. A reading is the mean VDET over the last 10 ns of its wait. The sequence lasts 42.393 us.

The transient runs in 42 segments, one for each wait, each starting from the node voltages that the last one ended with (one end of each inductor is left to the operating point, so its current starts at the DC value). Tone-on segments step at 15 ps, the others at up to 5 ns. A settled tone-off reading is the operating point at its codes. A settled tone-on reading is the mean over the last 10 ns of 1.000 us with the tone on from that operating point, with the tester's load in place; over their last 200 ns these runs moved at most 2.0 uV. Halving the step to 7.5 ps moves the tone-on reading at CAP 4 BIAS 0 after 200 ns by +329.0 uV (-0.325 dB of inferred gain); every tone-on run here steps at 15 ps, so both columns carry the same step error.

| CAP | BIAS | Off read at (us) | VDET off, read (V) | VDET off, settled (V) | VDET on, read (V) | VDET on, settled (V) | Gain, read (dB) | Gain, settled (dB) | Error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 11.100 | 0.947715 | 0.947716 | 0.946773 | 0.946773 | 2.552 | 2.557 | -0.0046 |
| 1 | 0 | 12.379 | 0.947711 | 0.947715 | 0.946421 | 0.946419 | 3.914 | 3.935 | -0.0202 |
| 2 | 0 | 13.658 | 0.947710 | 0.947715 | 0.945813 | 0.945812 | 5.584 | 5.598 | -0.0138 |
| 3 | 0 | 14.938 | 0.947709 | 0.947715 | 0.944815 | 0.944811 | 7.410 | 7.426 | -0.0151 |
| 4 | 0 | 16.217 | 0.947707 | 0.947715 | 0.942660 | 0.942662 | 9.808 | 9.814 | -0.0054 |
| 5 | 0 | 17.496 | 0.947703 | 0.947715 | 0.939285 | 0.939273 | 12.003 | 12.016 | -0.0126 |
| 6 | 0 | 18.775 | 0.947700 | 0.947715 | 0.935857 | 0.935847 | 13.458 | 13.468 | -0.0094 |
| 7 | 0 | 20.054 | 0.947704 | 0.947715 | 0.937422 | 0.937418 | 12.857 | 12.864 | -0.0066 |
| 8 | 0 | 21.334 | 0.947708 | 0.947715 | 0.941885 | 0.941877 | 10.423 | 10.435 | -0.0113 |
| 9 | 0 | 22.613 | 0.947710 | 0.947715 | 0.944107 | 0.944105 | 8.356 | 8.365 | -0.0085 |
| 10 | 0 | 23.892 | 0.947712 | 0.947715 | 0.945407 | 0.945405 | 6.427 | 6.437 | -0.0095 |
| 11 | 0 | 25.171 | 0.947713 | 0.947715 | 0.946097 | 0.946096 | 4.890 | 4.899 | -0.0081 |
| 12 | 0 | 26.450 | 0.947713 | 0.947715 | 0.946574 | 0.946574 | 3.375 | 3.383 | -0.0077 |
| 13 | 0 | 27.730 | 0.947714 | 0.947715 | 0.946837 | 0.946836 | 2.242 | 2.252 | -0.0099 |
| 14 | 0 | 29.009 | 0.947714 | 0.947715 | 0.947028 | 0.947028 | 1.177 | 1.183 | -0.0064 |
| 15 | 0 | 30.288 | 0.947714 | 0.947715 | 0.947155 | 0.947154 | 0.289 | 0.304 | -0.0155 |
| 4 | 0 | 31.567 | 0.947714 | 0.947715 | 0.942627 | 0.942662 | 9.843 | 9.814 | +0.0288 |
| 4 | 1 | 34.114 | 0.947701 | 0.947701 | 0.942141 | 0.942136 | 10.224 | 10.228 | -0.0039 |
| 4 | 2 | 36.660 | 0.947687 | 0.947687 | 0.941648 | 0.941643 | 10.579 | 10.583 | -0.0036 |
| 4 | 3 | 39.207 | 0.947673 | 0.947673 | 0.941183 | 0.941177 | 10.888 | 10.892 | -0.0040 |
| 4 | 4 | 41.754 | 0.947659 | 0.947659 | 0.940743 | 0.940737 | 11.160 | 11.164 | -0.0037 |

The quiescent reading at 11.100 us is 0.947715 V against 0.947716 V settled. The largest error is +0.0288 dB, at CAP 4 BIAS 0. Over the CAP steps the largest r falls at CAP 6 with the readings as taken and settled alike (the part the schedule was recorded for picks CAP 4; the schematics leave out the extracted bank's switch and wiring capacitance, 0.27 pF at code 0). Over the BIAS steps at CAP 4 the inferred gain stays below 14 dB up to BIAS 4, as taken and settled alike. Run on its own with the readings as taken, the procedure goes on to CAP 6 BIAS 1, which this run does not hold (it leaves the simulated schedule when it asks for CAP 6 BIAS 0 with the tone off, and from there takes the sequence's latest reading at the same codes); with the settled readings it goes on to CAP 6 BIAS 1, which this run does not hold. The picks are the same as far as this run reaches. The run took 79.2 CPU minutes on one thread, 33.2 of them in the sequence.
