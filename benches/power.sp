GNSS LNA power-down and wake-up, no tone
* EN falls at 0.2 us and rises at 3.2 us. The off current is the VDD pin's
* over the last 0.5 us off; the wake-up is read against the operating point
* that the run starts from, which is the on state.
.include benches/board.inc
.param power_off=0.2u power_on=3.2u stop=11.2u
.option method=gear reltol=1e-4

VSUPPLY SUPPLY 0 {vdd}
VPORT1 PORT1 0 dc 0
RPORT1 PORT1 0 50
RLOAD PORT2 0 50
XBOARD PORT1 PORT2 VDET SUPPLY board cap=0 bias=0 power_off={power_off} power_on={power_on}

.control
set num_threads=1
save i(v.xboard.vpin) v(xboard.xdut.vcas) v(xboard.en)
* every plate held and the least current, HL low
tran 2n 11.2u 0 10n
linearize i(v.xboard.vpin) v(xboard.xdut.vcas) v(xboard.en)
wrdata power_low.dat i(v.xboard.vpin) v(xboard.xdut.vcas) v(xboard.en)
destroy all
* every switch on, the most current, HL high
alter r.xboard.xpins.rcap0up = 1k
alter r.xboard.xpins.rcap0down = 1t
alter r.xboard.xpins.rcap1up = 1k
alter r.xboard.xpins.rcap1down = 1t
alter r.xboard.xpins.rcap2up = 1k
alter r.xboard.xpins.rcap2down = 1t
alter r.xboard.xpins.rcap3up = 1k
alter r.xboard.xpins.rcap3down = 1t
alter r.xboard.xpins.rbias0up = 1k
alter r.xboard.xpins.rbias0down = 1t
alter r.xboard.xpins.rbias1up = 1k
alter r.xboard.xpins.rbias1down = 1t
alter r.xboard.xpins.rbias2up = 1k
alter r.xboard.xpins.rbias2down = 1t
alter r.xboard.xpins.rlinearityup = 1k
alter r.xboard.xpins.rlinearitydown = 1t
tran 2n 11.2u 0 10n
linearize i(v.xboard.vpin) v(xboard.xdut.vcas) v(xboard.en)
wrdata power_high.dat i(v.xboard.vpin) v(xboard.xdut.vcas) v(xboard.en)
.endc
.end
