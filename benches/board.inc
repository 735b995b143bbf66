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
* Starting guesses for the current-fed diodes, read at slow_cold. From a zero
* start the kit's transistors send Newton astray, and every operating point
* fell back on gmin stepping, five times the cost; the solution is the same.
.nodeset v(iref)=0.44 v(xdut.xbias.turn)=0.48 v(xdut.xbias.copy_gate)=0.49
.nodeset v(xdut.xbias.nb_diode)=0.62 v(xdut.nb)=0.62 v(xdut.ref)=0.53 v(xdut.vcas)=0.92
.ends board
