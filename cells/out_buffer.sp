* Source-follower output buffer into 50 ohm

.subckt out_buffer IN RFOUT NB HL VDD VSS
* junction areas from the kit's finger formula, z1 0.34 um outer, z2 0.38 um inner

* follower, 60 x 4 um: gm near 35 mS at 3 mA
XMF VDD IN SRC VSS sg13_lv_nmos w=240u l=0.13u ng=60 ad=45.6p as=46.8p pd=262.8u ps=271.4u

* tail, 36 x 4 um: 1.7 mA from NB at 10 uA/um (DIBL adds a few percent)
* The buffer's gain is the cheapest to give up: 1.7 mA instead of 3 mA takes
* 1.5 dB off where M1's noise floor leaves surplus, and saves 1.3 mA.
XMT SRC NB VSS VSS sg13_lv_nmos w=144u l=0.13u ng=36 ad=27.36p as=28.56p pd=157.7u ps=166.3u

* high-linearity tail, 30 x 4 um: HL high adds about 1.4 mA at typ
* A 50 ohm load at the intercept needs several mA of peak current, which the
* 1.7 mA tail alone cannot sink on the negative half-cycles. More tail takes
* the output's resistance below zero just under the tank's resonance at CAP 0,
* where the tank looks inductive from the follower's gate: at 36 fingers mu
* fell to 0.99 at fast_cold and BIAS 7, at 60 fingers to 0.88.
XMTHL SRC TAILGATE VSS VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.80p as=24.00p pd=131.40u ps=140.00u
* its gate: NB through a pass switch, or VSS
XMPASS TAILGATE HL NB VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOFF TAILGATE HLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* HL inverter
XMINVERTN HLB HL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMINVERTP HLB HL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* DC block, 4 x 2.4 pF: 10 ohm at 1.6 GHz
XC1 RFOUT SRC cap_cmim w=40u l=40u
XC2 RFOUT SRC cap_cmim w=40u l=40u
XC3 RFOUT SRC cap_cmim w=40u l=40u
XC4 RFOUT SRC cap_cmim w=40u l=40u
.ends out_buffer
