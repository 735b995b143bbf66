* LNA core: degenerated cascode with its bias mirror

.subckt lna_core GATE SRC OUT REF VCAS RAIL VDD VSS

* Junction geometry, finger width wf, end strip z1 = 0.34 um, shared strip z2 = 0.38 um.
* Even ng, source strips at both ends:
*   as = wf*(2*z1 + (ng/2-1)*z2)   ad = wf*(ng/2)*z2
*   ps = 4*(wf+z1) + (ng-2)*(wf+z2)   pd = ng*(wf+z2)
* Odd ng, one end strip each:
*   as = ad = wf*(z1 + (ng-1)/2*z2)   ps = pd = 2*(wf+z1) + (ng-1)*(wf+z2)

* input device
XM1 CASCODE GATE SRC VSS sg13_lv_nmos w=448u l=0.13u ng=112
+ as=86.32p ad=85.12p ps=499.16u pd=490.56u
* 112 x 4 um: Cgs near 1 pF with the pad, input Q about 2

* cascode
XM2 OUT VCAS CASCODE VSS sg13_lv_nmos w=448u l=0.13u ng=112
+ as=86.32p ad=85.12p ps=499.16u pd=490.56u
* same as M1: less Miller on M1, Re(Zin) up 15%

* mirror reference
XMREF X REF DEGENERATION VSS sg13_lv_nmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
* 112:3 to M1, which runs 40 times REF (16 to 27 uA)
* The replica's drain sits at REF while M2's sits at VDD, so M2's source, and
* M1's drain, sit about 50 mV higher than Mref's; M1's drain-induced lowering
* then adds 7%, which the finger ratio of 37.3 takes out.

* Mref source, about 88 ohm
* Ls's series loss also drops 1.4 to 2.4 mV of DC on M1's source; this copies
* the drop at 1/40 of the current.
XRDEGENERATION DEGENERATION VSS VSS rppd w=5u l=1.4u

* replica cascode
XMREP REF VCAS X VSS sg13_lv_nmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
* 112:3 to M2

* cascode gate decoupling, 4 x 4.06 pF
* With only the bias block's 5 pF on VCAS, S11 reached -9 dB at fast_cold:
* OUT couples into the cascode gate through Cgd of M2.
XCVCAS1 VCAS VSS cap_cmim w=52u l=52u
XCVCAS2 VCAS VSS cap_cmim w=52u l=52u
XCVCAS3 VCAS VSS cap_cmim w=52u l=52u
XCVCAS4 VCAS VSS cap_cmim w=52u l=52u

* supply decoupling, 16 x 6.14 pF
* The tank's RF current returns through this bank, so the supply bond wire is
* no part of the tank. ESR 3.4 mohm in the tank's loop.
XCRAIL1 RAIL VSS cap_cmim w=64u l=64u
XCRAIL2 RAIL VSS cap_cmim w=64u l=64u
XCRAIL3 RAIL VSS cap_cmim w=64u l=64u
XCRAIL4 RAIL VSS cap_cmim w=64u l=64u
XCRAIL5 RAIL VSS cap_cmim w=64u l=64u
XCRAIL6 RAIL VSS cap_cmim w=64u l=64u
XCRAIL7 RAIL VSS cap_cmim w=64u l=64u
XCRAIL8 RAIL VSS cap_cmim w=64u l=64u
XCRAIL9 RAIL VSS cap_cmim w=64u l=64u
XCRAIL10 RAIL VSS cap_cmim w=64u l=64u
XCRAIL11 RAIL VSS cap_cmim w=64u l=64u
XCRAIL12 RAIL VSS cap_cmim w=64u l=64u
XCRAIL13 RAIL VSS cap_cmim w=64u l=64u
XCRAIL14 RAIL VSS cap_cmim w=64u l=64u
XCRAIL15 RAIL VSS cap_cmim w=64u l=64u
XCRAIL16 RAIL VSS cap_cmim w=64u l=64u
* supply feed, 2 ohm
* Damps the decap's resonance with the bond wire (0.5 GHz, Q 1.5) from
* outside the tank's loop; 10 mV of DC drop at 5 mA.
XRFEED VDD RAIL VSS rppd w=100u l=0.5u


.ends lna_core
