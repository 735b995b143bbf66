* Tank trim bank, 4-bit binary MIM

.subckt trim_bank OUT CAP0 CAP1 CAP2 CAP3 VDD VSS

* switch junctions, drains on the inner strips:
* ad = wf*z2*ng/2  pd = (wf+z2)*ng
* as = wf*(2*z1+(ng-2)/2*z2)  ps = 2*(wf*(2+(ng-2)/2)+2*z1+(ng-2)/2*z2)
* wf 5 um, z1 0.34 um end strip, z2 0.38 um inner strip

* Off plates are held at VDD. An off plate follows about 80% of the OUT swing,
* so at VSS its drain junction would forward bias on each negative peak. At VDD
* the junction stays reverse biased and its capacitance falls by a fifth.
* Each group that is on draws VDD/100k through its hold resistor.

* bit 0, 1 unit
* unit cap, 161 fF, code 15 below 1.27 GHz
XC0a OUT PLATE0 cap_cmim w=10.3u l=10.3u
* unit switch, bit Q 47 at slow_hot
XM0a PLATE0 CAP0 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
* plate hold, 100 kohm
XR0 PLATE0 VDD VSS rppd w=0.5u l=194u
* bottom plates and wire, estimate 1 x 4 fF
CB0 PLATE0 VSS 4f

* bit 1, 2 units
* unit caps
XC1a OUT PLATE1 cap_cmim w=10.3u l=10.3u
XC1b OUT PLATE1 cap_cmim w=10.3u l=10.3u
* unit switches
XM1a PLATE1 CAP1 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM1b PLATE1 CAP1 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
* plate hold, 100 kohm
XR1 PLATE1 VDD VSS rppd w=0.5u l=194u
* bottom plates and wire, estimate 2 x 4 fF
CB1 PLATE1 VSS 8f

* bit 2, 4 units
* unit caps
XC2a OUT PLATE2 cap_cmim w=10.3u l=10.3u
XC2b OUT PLATE2 cap_cmim w=10.3u l=10.3u
XC2c OUT PLATE2 cap_cmim w=10.3u l=10.3u
XC2d OUT PLATE2 cap_cmim w=10.3u l=10.3u
* unit switches
XM2a PLATE2 CAP2 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM2b PLATE2 CAP2 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM2c PLATE2 CAP2 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM2d PLATE2 CAP2 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
* plate hold, 100 kohm
XR2 PLATE2 VDD VSS rppd w=0.5u l=194u
* bottom plates and wire, estimate 4 x 4 fF
CB2 PLATE2 VSS 16f

* bit 3, 8 units
* unit caps
XC3a OUT PLATE3 cap_cmim w=10.3u l=10.3u
XC3b OUT PLATE3 cap_cmim w=10.3u l=10.3u
XC3c OUT PLATE3 cap_cmim w=10.3u l=10.3u
XC3d OUT PLATE3 cap_cmim w=10.3u l=10.3u
XC3e OUT PLATE3 cap_cmim w=10.3u l=10.3u
XC3f OUT PLATE3 cap_cmim w=10.3u l=10.3u
XC3g OUT PLATE3 cap_cmim w=10.3u l=10.3u
XC3h OUT PLATE3 cap_cmim w=10.3u l=10.3u
* unit switches
XM3a PLATE3 CAP3 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM3b PLATE3 CAP3 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM3c PLATE3 CAP3 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM3d PLATE3 CAP3 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM3e PLATE3 CAP3 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM3f PLATE3 CAP3 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM3g PLATE3 CAP3 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM3h PLATE3 CAP3 VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
* plate hold, 100 kohm
XR3 PLATE3 VDD VSS rppd w=0.5u l=194u
* bottom plates and wire, estimate 8 x 4 fF
CB3 PLATE3 VSS 32f

* top plate wiring, estimate
CW OUT VSS 10f

.ends trim_bank
