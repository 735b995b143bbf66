* bias_dac: reference mirror, 3-bit DAC, cascode and tail biases

.subckt bias_dac IREF BIAS0 BIAS1 BIAS2 EN REF GATE VCAS NB VDD VSS

* Junctions: end strip 0.34u, shared strip 0.38u; per side
* A = wf*sum(strips), P = 2*(wf*strips + sum(strips)), wf = w/ng.

* NMOS unit: 2u/2u lower under a 20u/1u upper, gates common (self-cascode).
* The lower device sits near 0.15 V, at the edge of saturation, in the
* input and in every leg alike. A leg then moves under 1.2% for drains
* from 0.4 to 0.8 V, where a plain 2u/2u device moves 3.5% per 0.1 V.
* Leg switches 2u/0.13u, under 20 mV on.

* input diode, 5 units, about 4.2 uA each
XMinput_low1 input_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMinput_high1 IREF IREF input_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMinput_low2 input_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMinput_high2 IREF IREF input_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMinput_low3 input_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMinput_high3 IREF IREF input_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMinput_low4 input_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMinput_high4 IREF IREF input_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMinput_low5 input_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMinput_high5 IREF IREF input_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* base leg, 10 units, switches always on
* Ten base units keep the first code step under 0.5 dB of gain.
XMbase_low1 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high1 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch1 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_low2 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high2 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch2 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_low3 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high3 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch3 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_low4 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high4 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch4 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_low5 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high5 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch5 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_low6 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high6 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch6 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_low7 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high7 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch7 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_low8 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high8 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch8 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_low9 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high9 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch9 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_low10 base_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbase_high10 base_drain IREF base_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbase_switch10 turn VDD base_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 0, 1 unit
XMbit0_low1 bit0_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit0_high1 bit0_drain IREF bit0_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbit0_switch1 turn BIAS0 bit0_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 1, 2 units
XMbit1_low1 bit1_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit1_high1 bit1_drain IREF bit1_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbit1_switch1 turn BIAS1 bit1_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit1_low2 bit1_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit1_high2 bit1_drain IREF bit1_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbit1_switch2 turn BIAS1 bit1_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 2, 4 units
XMbit2_low1 bit2_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit2_high1 bit2_drain IREF bit2_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbit2_switch1 turn BIAS2 bit2_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit2_low2 bit2_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit2_high2 bit2_drain IREF bit2_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbit2_switch2 turn BIAS2 bit2_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit2_low3 bit2_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit2_high3 bit2_drain IREF bit2_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbit2_switch3 turn BIAS2 bit2_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit2_low4 bit2_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbit2_high4 bit2_drain IREF bit2_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMbit2_switch4 turn BIAS2 bit2_drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* turnaround diode, 10 units of 8u/3u
* W/L 2.7 holds Vsg under 0.67 V at slow, legs above 0.4 V
XMturn_diode1 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_diode2 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_diode3 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_diode4 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_diode5 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_diode6 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_diode7 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_diode8 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_diode9 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_diode10 turn turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* turnaround output, 6 units: REF = 6/10 x (10 + code) x IREF/5
* REF 24 to 41 uA, M1 0.96 to 1.63 mA; the noise figure at BIAS 0 sets the floor.
XMturn_out1 REF turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_out2 REF turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_out3 REF turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_out4 REF turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_out5 REF turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMturn_out6 REF turn VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* NB copy, 2 units, 8.3 uA
XMcopy_low1 copy_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcopy_high1 copy_gate IREF copy_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMcopy_low2 copy_mid IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcopy_high2 copy_gate IREF copy_mid VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMcopy_diode1 copy_gate copy_gate VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMcopy_diode2 copy_gate copy_gate VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* NB feed, 5 PMOS units, 21 uA
XMcopy_out1 nb_diode copy_gate VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMcopy_out2 nb_diode copy_gate VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMcopy_out3 nb_diode copy_gate VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMcopy_out4 nb_diode copy_gate VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMcopy_out5 nb_diode copy_gate VDD VDD sg13_lv_pmos w=8u l=3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* NB diode, 2u at 10 uA/um, 2u fingers
XMnb_diode nb_diode nb_diode VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* NB filter, 20k and 2 pF
XRnb nb_diode NB VSS rppd w=0.5u l=39u
XCnb NB VSS cap_cmim w=37u l=37u

* REF filter, 2 pF
XCref REF VSS cap_cmim w=37u l=37u
* gate isolation, 12k typical, 11k at bcs
XRgate REF GATE VSS rppd w=0.5u l=24u

* VCAS stack, 16.6k from VDD in four pieces, about 27 uA
* The stack sets the wake-up: with VCAS's 22 pF it settles in about 0.1 us,
* where 304k and 1.5 uA took 1.8 us a time constant.
* VCAS sits 0.75 V at typ, so the replica cascode stays saturated above REF
* and Mref's drain follows M1's; at 0.89 V the replica ran in triode.
XRstack1 stack_top stack_feed1 VSS rppd w=0.5u l=8u
XRstack2 stack_feed1 stack_feed2 VSS rppd w=0.5u l=8u
XRstack3 stack_feed2 stack_feed3 VSS rppd w=0.5u l=8u
XRstack4 stack_feed3 VCAS VSS rppd w=0.5u l=8u
* 3u fingers at 10 x the width of the 0.3u stack that ran at 1.5 uA; VCAS
* lies within 34 mV of that stack's at every corner.
XMstack_top VCAS VCAS stack_mid VSS sg13_lv_nmos w=72u l=0.13u ng=24 ad=13.68p as=14.58p pd=163.2u ps=175.2u
XMstack_bottom stack_mid stack_mid VSS VSS sg13_lv_nmos w=144u l=0.13u ng=48 ad=27.36p as=28.26p pd=326.4u ps=338.4u
* cascode gate AC ground, 5.8 pF, 5.2 at bcs
XCvcas VCAS VSS cap_cmim w=62u l=62u

* power-down: EN low turns off every current from VDD
* enable inverter
XMinvert_n ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMinvert_p ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stack feed, 20 mV at 27 uA
XMstack_switch stack_top ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* IREF sunk to VSS, 30 mV at 20 uA: every NMOS leg is off
XMsink IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* turnaround gates held at VDD
XMhold_turn turn EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMhold_copy copy_gate EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* REF, and M1's gate through Rgate, NB and VCAS held at VSS
XMhold_ref REF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMhold_nb NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMhold_vcas VCAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* MIM bottom plates sit on VSS, so no plate estimate is needed.

.ends bias_dac
