* Tank trim bank, 4-bit binary MIM

.subckt trim_bank OUT CAP0 CAP1 CAP2 CAP3 EN VDD VSS

* switch junctions, drains on the inner strips:
* ad = wf*z2*ng/2  pd = (wf+z2)*ng
* as = wf*(2*z1+(ng-2)/2*z2)  ps = 2*(wf*(2+(ng-2)/2)+2*z1+(ng-2)/2*z2)
* wf 5 um, z1 0.34 um end strip, z2 0.38 um inner strip

* Off plates are held between a third and a half of VDD. An off plate follows 80% of
* the OUT swing: at VSS its drain junction would forward bias on each negative
* peak, and at VDD an off switch would see VDD plus the swing from drain to gate.

* gate filters, 20 kohm and 96 fF
* The code pins follow VDD's pin, which moves against VSS with the RF supply
* current; each switch gate is held to its own source's rail above 1.6 GHz.
XRGATE0 CAP0 GATE0 VSS rppd w=0.5u l=38u
XCGATE0 GATE0 VSS cap_cmim w=8u l=8u
XRGATE1 CAP1 GATE1 VSS rppd w=0.5u l=38u
XCGATE1 GATE1 VSS cap_cmim w=8u l=8u
XRGATE2 CAP2 GATE2 VSS rppd w=0.5u l=38u
XCGATE2 GATE2 VSS cap_cmim w=8u l=8u
XRGATE3 CAP3 GATE3 VSS rppd w=0.5u l=38u
XCGATE3 GATE3 VSS cap_cmim w=8u l=8u

* hold divider, 10 uA
* Its switch sits at the top: in power-down HOLD and every plate fall to VSS,
* where a switch at the bottom would leave HOLD at VDD and feed 5 uA into
* each plate whose switch is on.
XRHOLDTOP HOLDFEED HOLD VSS rppd w=0.5u l=116u
XMHOLDSWITCH HOLDFEED ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* enable inverter
XMINVERTN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMINVERTP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRHOLDBOTTOM HOLD VSS VSS rppd w=0.5u l=116u

* bit 0, 1 unit
* unit cap, 269 fF: 15 steps span 1.27 to 1.96 GHz with Ltank 2.8 nH
XC0a OUT PLATE0 cap_cmim w=13.4u l=13.4u
* unit switch, 18 x 5 um: bit Q above 25
XM0a PLATE0 GATE0 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
* plate hold, 200 kohm
XR0 PLATE0 HOLD VSS rppd w=0.5u l=388u

* bit 1, 2 units
* unit caps
XC1a OUT PLATE1 cap_cmim w=13.4u l=13.4u
XC1b OUT PLATE1 cap_cmim w=13.4u l=13.4u
* unit switches
XM1a PLATE1 GATE1 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM1b PLATE1 GATE1 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
* plate hold, 200 kohm
XR1 PLATE1 HOLD VSS rppd w=0.5u l=388u

* bit 2, 4 units
* unit caps
XC2a OUT PLATE2 cap_cmim w=13.4u l=13.4u
XC2b OUT PLATE2 cap_cmim w=13.4u l=13.4u
XC2c OUT PLATE2 cap_cmim w=13.4u l=13.4u
XC2d OUT PLATE2 cap_cmim w=13.4u l=13.4u
* unit switches
XM2a PLATE2 GATE2 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM2b PLATE2 GATE2 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM2c PLATE2 GATE2 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM2d PLATE2 GATE2 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
* plate hold, 200 kohm
XR2 PLATE2 HOLD VSS rppd w=0.5u l=388u

* bit 3, 8 units
* unit caps
XC3a OUT PLATE3 cap_cmim w=13.4u l=13.4u
XC3b OUT PLATE3 cap_cmim w=13.4u l=13.4u
XC3c OUT PLATE3 cap_cmim w=13.4u l=13.4u
XC3d OUT PLATE3 cap_cmim w=13.4u l=13.4u
XC3e OUT PLATE3 cap_cmim w=13.4u l=13.4u
XC3f OUT PLATE3 cap_cmim w=13.4u l=13.4u
XC3g OUT PLATE3 cap_cmim w=13.4u l=13.4u
XC3h OUT PLATE3 cap_cmim w=13.4u l=13.4u
* unit switches
XM3a PLATE3 GATE3 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM3b PLATE3 GATE3 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM3c PLATE3 GATE3 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM3d PLATE3 GATE3 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM3e PLATE3 GATE3 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM3f PLATE3 GATE3 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM3g PLATE3 GATE3 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
XM3h PLATE3 GATE3 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.62p pd=96.84u ps=109.46u
* plate hold, 200 kohm
XR3 PLATE3 HOLD VSS rppd w=0.5u l=388u

* fixed tank capacitance, 0.81 pF
* Ltank is small so that the noise floor, not gain, sets M1's current. This
* MIM was sized on the extracted macro with the coils' 50 pH leads and the
* routes' 130 pH in the benches, so that CAP 0 at slow_hot and CAP 15 at
* fast_cold sit about 2.5% inside their tune rows.
XCFIXED OUT VSS cap_cmim w=23.3u l=23.3u

.ends trim_bank
