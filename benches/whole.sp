GNSS LNA whole circuit on transistors, 1.6 GHz tone at -35 dBm
* benches/whole.tcl sets the codes that the trim picked on the model
.include benches/board.inc
.param cap_code=4 bias_code=7
* -35 dBm available from 50 ohm: 11.25 mV open-circuit amplitude
* The tone settles on RFOUT and on the switches within 30 ns (doc/whole_length.md);
* the detector's reading is the rf bench's. The run starts from the operating
* point, so 5 ns before the tone give the supply current. 60 ns is a whole
* number of 15, 7.5 and 3.75 ps steps, so the shorter steps of doc/whole_step.md
* end on it too.
.param tone=11.247m tone_on=5n stop=60n
* Trapezoidal: gear at this step damped the tank and read the tone 0.4 dB low.
* 15 ps reads 0.07 dB below 3.75 ps at slow_hot, where halving moves it 0.013 dB (doc/whole_step.md).
.option method=trap reltol=1e-4

VSUPPLY SUPPLY 0 {vdd}
VSOURCE SOURCE 0 dc 0 sin(0 {tone} 1.6g {tone_on})
RSOURCE SOURCE PORT1 50
RLOAD PORT2 0 50
XBOARD PORT1 PORT2 VDET SUPPLY board cap={cap_code} bias={bias_code}

.control
set num_threads=1
save v(PORT2) i(VSUPPLY)
* trim switches: plates are the drains, filtered code pins the gates, VSS the sources
save v(xboard.xdut.xbank_plate0) v(xboard.xdut.xbank_plate1) v(xboard.xdut.xbank_plate2) v(xboard.xdut.xbank_plate3)
save v(xboard.xdut.xbank_gate0) v(xboard.xdut.xbank_gate1) v(xboard.xdut.xbank_gate2) v(xboard.xdut.xbank_gate3) v(xboard.vss)
tran 15p 60n 0 15p
linearize v(PORT2) i(VSUPPLY) v(xboard.xdut.xbank_plate0) v(xboard.xdut.xbank_plate1) v(xboard.xdut.xbank_plate2) v(xboard.xdut.xbank_plate3) v(xboard.xdut.xbank_gate0) v(xboard.xdut.xbank_gate1) v(xboard.xdut.xbank_gate2) v(xboard.xdut.xbank_gate3) v(xboard.vss)
wrdata whole.dat v(PORT2) i(VSUPPLY)
wrdata whole_switch.dat v(xboard.xdut.xbank_plate0) v(xboard.xdut.xbank_plate1) v(xboard.xdut.xbank_plate2) v(xboard.xdut.xbank_plate3) v(xboard.xdut.xbank_gate0) v(xboard.xdut.xbank_gate1) v(xboard.xdut.xbank_gate2) v(xboard.xdut.xbank_gate3) v(xboard.vss)
.endc
.end
