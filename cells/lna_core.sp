* LNA core: degenerated cascode with its bias mirror

.subckt lna_core GATE SRC OUT REF VCAS VDD VSS

* Junction geometry, finger width wf, end strip z1 = 0.34 um, shared strip z2 = 0.38 um.
* Even ng, source strips at both ends:
*   as = wf*(2*z1 + (ng/2-1)*z2)   ad = wf*(ng/2)*z2
*   ps = 4*(wf+z1) + (ng-2)*(wf+z2)   pd = ng*(wf+z2)
* Odd ng, one end strip each:
*   as = ad = wf*(z1 + (ng-1)/2*z2)   ps = pd = 2*(wf+z1) + (ng-1)*(wf+z2)

* input device
XM1 CASCODE GATE SRC VSS sg13_lv_nmos w=480u l=0.13u ng=120
+ as=92.4p ad=91.2p ps=534.2u pd=525.6u
* 120 x 4 um: Re(Zin) 41 to 53 ohm with Ls 1.6 nH

* cascode
XM2 OUT VCAS CASCODE VSS sg13_lv_nmos w=480u l=0.13u ng=120
+ as=92.4p ad=91.2p ps=534.2u pd=525.6u
* same as M1: less Miller on M1, Re(Zin) up 15%

* mirror reference
XMREF X REF DEGENERATION VSS sg13_lv_nmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
* 40:1 to M1, REF 62.5 to 125 uA

* Mref source, about 40 ohm
* Ls's series loss also drops 4 to 7.5 mV of DC on M1's source; this copies
* the drop at 1/40 of the current and holds the mirror within 3%.
XRDEGENERATION DEGENERATION VSS VSS rppd w=10u l=1.25u

* replica cascode
XMREP REF VCAS X VSS sg13_lv_nmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
* 40:1 to M2

* cascode gate decoupling, 4 x 4.06 pF
* With only the bias block's 5 pF on VCAS, S11 reached -9 dB at fast_cold:
* OUT couples into the cascode gate through Cgd of M2.
XCVCAS1 VCAS VSS cap_cmim w=52u l=52u
XCVCAS2 VCAS VSS cap_cmim w=52u l=52u
XCVCAS3 VCAS VSS cap_cmim w=52u l=52u
XCVCAS4 VCAS VSS cap_cmim w=52u l=52u
* Bottom plates sit on VSS, so their plate parasitic needs no estimate here.

* wire estimates
CWGATE GATE VSS 50f
* estimate: pad to M1 gate
CWOUT OUT VSS 50f
* estimate: M2 drain to tank

.ends lna_core
