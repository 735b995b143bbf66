* Square-law envelope detector on the RF output

.subckt env_detector IN VDET NB DET_EN EN VDD VSS
* junction areas from the kit's finger formula, z1 0.34 um outer, z2 0.38 um inner

* bias branch
* Own bias diode, because NB sits at the buffer tail's inversion level and
* would put the detector in moderate inversion, where the square law fails.
* 1 um on NB: 10 uA
XMSINK SINK NB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* enable, cascodes the sink
XMENABLE PBIAS DET_EN SINK VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* turnaround 1:1, long for matching
XMPDIODE PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPOUT DBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* bias diode, 48 x 10.8 um: the detector's own size
XMDIODE DBIAS DBIAS VSS VSS sg13_lv_nmos w=518.4u l=0.13u ng=48 ad=98.5p as=101.7p pd=536.6u ps=558.8u

* gate feed, 5 kohm: far above the gate's 0.2 kohm reactance
* The gate rectifies about 20 nA with the tone on, which this resistor turns
* into a gate offset; at 20 kohm it added 2% to the reading and settled over
* 0.3 us through the coupling MIM.
XRBIAS DBIAS GATE VSS rppd w=0.5u l=9.6u
* coupling, twenty times the detector's gate
* Twice the plan's ratio: the divider then passes 97% of RFOUT to the gate,
* which a trimmed part near 13.4 dB needs for a 0.1 reading.
XCCOUPLE IN GATE cap_cmim w=93.3u l=93.3u

* detector, 48 x 10.8 um: 14 uA at about 0.0035 uA per square
* The trim reads gain through one law constant for every process, so the
* detector runs deep in weak inversion, where that constant is n UT alone.
* At four times this density the constant moved 10% from ss to tt. Its
* current is twice what that needs, so the tester's 1 uA on VDET takes a
* smaller share of the reading.
XMDETECT DRAIN GATE VSS VSS sg13_lv_nmos w=518.4u l=0.13u ng=48 ad=98.5p as=101.7p pd=536.6u ps=558.8u
* drain RF ground, 2 pF
* Without it the gate's tone reaches the drain through Cgd and the enable
* switch, and drain-induced lowering adds about 7% to the reading.
XCDRAIN DRAIN VSS cap_cmim w=36.5u l=36.5u
* enable, holds the detector's drain
XMSWITCH VDET DET_EN DRAIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* load, 7.5 kohm: 0.1 V at 14 uA
* The reading is a ratio, so the load only sets the drop and the settling:
* 82 ns with the tester's 10 pF.
XRLOAD LOADTOP VDET VSS rppd w=1u l=28u
* load switch, about 0.4 kohm, open when EN or DET_EN is low
* The tester's 1 Mohm on VDET would otherwise draw 1.1 to 1.3 uA from VDD
* through the load in power-down. The ratio reading cancels the switch.
XMLOADSWITCH LOADTOP LOADGATE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* its gate: EN nand DET_EN
XMNANDP1 LOADGATE EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNANDP2 LOADGATE DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNANDN1 LOADGATE EN NANDMID VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNANDN2 NANDMID DET_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* RF filter, 1 pF
XCFILTER VDET VSS cap_cmim w=25.8u l=25.8u
.ends env_detector
