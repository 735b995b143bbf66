GNSS LNA waking with a -35 dBm tone at 1.6 GHz
* The part starts off, EN rises at 0.1 us and the tone runs throughout.
.include benches/board.inc
* -35 dBm available from 50 ohm: 11.25 mV open-circuit amplitude
.param tone=11.247m
.option method=trap reltol=1e-4

VSUPPLY SUPPLY 0 {vdd}
VSOURCE SOURCE 0 dc 0 sin(0 {tone} 1.6g 0)
RSOURCE SOURCE PORT1 50
RLOAD PORT2 0 50
* EN low from the start
XBOARD PORT1 PORT2 VDET SUPPLY board cap=5 bias=3 power_start=0 power_off=1n power_on=0.1u

.control
set num_threads=1
save v(PORT2) i(v.xboard.vpin) v(xboard.xdut.vcas)
* 15 ps, the whole bench's step
tran 15p 5.1u 0 15p
linearize v(PORT2) i(v.xboard.vpin) v(xboard.xdut.vcas)
wrdata power_tone.dat v(PORT2) i(v.xboard.vpin) v(xboard.xdut.vcas)
.endc
.end
