* Application board around the macro, shared by the benches
.include cells/gnss_lna.sp
.include benches/pins.inc

* lead from a macro pin to a coil: the lead's own inductance and capacitance,
* plus that of the macro's drawn route behind the pin, which extraction leaves out
.subckt lead PIN COIL VSS route=0
LLEAD PIN COIL {50p + route}
CLEAD COIL VSS 10f
.ends lead

.subckt board PORT1 PORT2 VDET SUPPLY cap=7 bias=0 enable=1 linearity=0 power_start=1 power_off=1 power_on=2
+ lg=11.6n bond=1n ground=0.3n
* off-chip input network
CBLOCK PORT1 LGIN 22p
XLG LGIN LGEND inductor l={lg} q=30
* input current probe
VRFIN LGEND RFIN 0
* the SoC's pad with its ESD, estimate
CPAD RFIN VSS 150f
XPINS SUPPLY IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN EN HL VDET VDD VSS VSSIN pins cap={cap} bias={bias} enable={enable}
+ linearity={linearity} power_start={power_start} power_off={power_off} power_on={power_on} bond={bond} ground={ground}
* the VDD pin's own current; the code pins' pulls hang on VDD before it
VPIN VDD VDDPIN 0
XDUT RFIN SRC OUT RAIL PORT2 IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN EN HL VDET VDDPIN VSS gnss_lna
* coils beside the macro, Ls returning to the VSSIN pin; the routes' estimates
* are the datasheet's: OUT pin to the bank 50 pH, RAIL pin to the decap 50 pH
* and the bank's VSS return to the decap 30 pH, carried in the RAIL lead
XSRCLEAD SRC SRCCOIL VSS lead
XLS SRCCOIL VSSIN inductor l=2.2n q=10
XOUTLEAD OUT OUTCOIL VSS lead route=50p
XLTANK OUTCOIL RAILCOIL inductor l=2.8n q=10
XRAILLEAD RAIL RAILCOIL VSS lead route=80p
* Starting guesses for the bias nodes, the rails, VDET and the blocks' inner
* bias nodes, midway between their typ and slow_cold values or tied to the
* supply. From a zero start the kit's transistors send Newton astray, and an
* operating point that falls back on gmin stepping costs about three times as
* much; guesses read at one corner did so at another, and guesses for the bias
* DAC's inner nodes did so at slow_cold. These stepped gmin at none of the 128
* codes at typ, slow_hot, slow_cold, fast_cold, at the tester condition for
* tt, ss and ff, nor at tt at -20 C and 1.32 V, and an operating point takes
* 10 to 16 iterations where it took 27 to 33.
.nodeset v(iref)=0.42 v(xdut.xbias_turn)=0.57 v(xdut.xbias_copy_gate)=0.57
.nodeset v(xdut.xbias_nb_diode)=0.58 v(xdut.nb)=0.58 v(xdut.ref)=0.49 v(xdut.vcas)=0.84
.nodeset v(out)={vdd-0.009} v(rail)={vdd-0.0065} v(vdet)={vdd-0.13} v(rfin)=0.47 v(src)=0.0022
.nodeset v(xdut.xbuffer_src)={vdd-0.58} v(xdut.xcore_cascode)=0.34 v(xdut.xcore_x)=0.3
.nodeset v(xdut.xdetector_dbias)=0.29 v(xdut.xdetector_gate)=0.29 v(xdut.xdetector_drain)={vdd-0.55} v(xdut.xdetector_pbias)={vdd-0.52} v(xdut.xdetector_sink)={vdd-0.6}
.nodeset v(xdut.xbank_hold)={vdd/2} v(xdut.xbias_base_mid)=0.16 v(xdut.xbias_copy_mid)=0.16 v(xdut.xbias_input_mid)=0.15
.ends board
