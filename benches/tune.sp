GNSS LNA tank resonance at the end codes
.include benches/board.inc
.param cap_code=0
.option method=gear reltol=1e-4

VSUPPLY SUPPLY 0 {vdd}
VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
XBOARD PORT1 PORT2 VDET SUPPLY board cap={cap_code} bias=0

.control
set num_threads=1
ac lin 321 1.0e9 2.6e9
wrdata tune_lowest.dat v(xboard.out) v(xboard.rfin) v(xboard.src)
alterparam cap_code=15
reset
ac lin 321 1.0e9 2.6e9
wrdata tune_highest.dat v(xboard.out) v(xboard.rfin) v(xboard.src)
.endc
.end
