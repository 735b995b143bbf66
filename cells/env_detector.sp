* Square-law envelope detector on the RF output

.subckt env_detector IN VDET NB DET_EN VDD VSS
* junction areas from the kit's finger formula, z1 0.34 um outer, z2 0.38 um inner

* bias branch
* Own bias diode, because NB sits at the buffer tail's inversion level and
* would put the detector in moderate inversion, where the square law fails.
* 0.5 um on NB: 5 uA
XMSINK SINK NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* enable, cascodes the sink
XMENABLE PBIAS DET_EN SINK VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* turnaround 1:1, long for matching
XMPDIODE PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPOUT DBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* bias diode, 96 x 2.7 um: the detector's own size
XMDIODE DBIAS DBIAS VSS VSS sg13_lv_nmos w=259.2u l=0.13u ng=96 ad=49.25p as=50.06p pd=295.7u ps=301.7u

* gate feed, 20 kohm: far above the coupling reactance
XRBIAS DBIAS GATE VSS rppd w=0.5u l=38u
* coupling, twenty times the detector's gate
* Twice the plan's ratio: the divider then passes 95% of RFOUT to the gate,
* which the lower gain of the final bias range needs for a 0.1 reading.
XCCOUPLE IN GATE cap_cmim w=66u l=66u
* gate wiring, estimate
CGATE GATE VSS 10f

* detector, 96 x 2.7 um: 7 uA at about 0.0035 uA per square
* The trim reads gain through one law constant for every process, so the
* detector runs deep in weak inversion, where that constant is n UT alone.
* At four times this density the constant moved 10% from ss to tt.
XMDETECT DRAIN GATE VSS VSS sg13_lv_nmos w=259.2u l=0.13u ng=96 ad=49.25p as=50.06p pd=295.7u ps=301.7u
* enable, holds the detector's drain
XMSWITCH VDET DET_EN DRAIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* load, 15 kohm: 0.1 V at 7 uA
* The reading is a ratio, so the load only sets the drop and the settling:
* 165 ns with the tester's 10 pF.
XRLOAD VDD VDET VSS rppd w=1u l=56u
* RF filter, 1 pF
XCFILTER VDET VSS cap_cmim w=25.8u l=25.8u
.ends env_detector
