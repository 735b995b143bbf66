* Square-law envelope detector on the RF output

.subckt env_detector IN VDET NB DET_EN VDD VSS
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
* bias diode, 8 x 2.7 um: 1/4 of the detector
XMDIODE DBIAS DBIAS VSS VSS sg13_lv_nmos w=21.6u l=0.13u ng=8 ad=4.104p as=4.914p pd=24.64u ps=30.64u

* gate feed, 20 kohm: far above the coupling reactance
XRBIAS DBIAS GATE VSS rppd w=0.5u l=38u
* coupling, ten times the detector's gate
XCCOUPLE IN GATE cap_cmim w=27u l=27u
* gate wiring, estimate
CGATE GATE VSS 10f

* detector, 32 x 2.7 um: 40 uA at about 0.06 uA per square
XMDETECT DRAIN GATE VSS VSS sg13_lv_nmos w=86.4u l=0.13u ng=32 ad=16.42p as=17.23p pd=98.56u ps=104.6u
* enable, holds the detector's drain
XMSWITCH VDET DET_EN DRAIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* load, 7.5 kohm: 0.3 V at 40 uA
XRLOAD VDD VDET VSS rppd w=1u l=28u
* RF filter, 1 pF
XCFILTER VDET VSS cap_cmim w=25.8u l=25.8u
.ends env_detector
