* Application board around the macro, shared by the benches
.include cells/gnss_lna.sp
.include benches/pins.inc

.subckt board PORT1 PORT2 VDET SUPPLY cap=7 bias=0 enable=1 lg=11.6n bond=1n ground=0.3n
* off-chip input network
CBLOCK PORT1 LGIN 22p
XLG LGIN LGEND inductor l={lg} q=30
* input current probe
VRFIN LGEND RFIN 0
XPINS SUPPLY IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN VDET VDD VSS VSSIN pins cap={cap} bias={bias} enable={enable} bond={bond} ground={ground}
XDUT RFIN PORT2 IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN VDET VDD VSS VSSIN gnss_lna
* Starting guesses for the current-fed diodes and the nodes they set, midway
* between their typ and slow_cold values. From a zero start the kit's
* transistors send Newton astray, and an operating point that falls back on
* gmin stepping costs about three times as much; guesses read at one corner
* did so at another. These stepped gmin at none of the 128 codes at typ,
* slow_hot, slow_cold, fast_cold, nor at the tester condition for tt and ff.
.nodeset v(iref)=0.42 v(xdut.xbias.turn)=0.57 v(xdut.xbias.copy_gate)=0.57
.nodeset v(xdut.xbias.nb_diode)=0.58 v(xdut.nb)=0.58 v(xdut.ref)=0.49 v(xdut.vcas)=0.84
.ends board
