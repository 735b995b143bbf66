GNSS LNA stability at every CAP and BIAS code, HL low and high
* The tester steps through every code, so mu must hold at each of the 128,
* and the SoC may set HL at any of them.
.include benches/board.inc
.param cap_code=0 bias_code=0
.option method=gear reltol=1e-4

VSUPPLY SUPPLY 0 {vdd}
VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
XBOARD PORT1 PORT2 VDET SUPPLY board cap={cap_code} bias={bias_code}

.control
set num_threads=1
* Codes change by the code pins' pull resistors: alter keeps the expanded
* circuit, where alterparam and reset would expand it again for every code.
foreach hl 0 1
let up = 1e3 + 1e12 * (1 - $hl)
let down = 1e3 + 1e12 * $hl
alter r.xboard.xpins.rlinearityup = $&up
alter r.xboard.xpins.rlinearitydown = $&down
foreach cap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bias 0 1 2 3 4 5 6 7
    let c0 = $cap - 2 * floor($cap / 2)
    let c1 = floor($cap / 2) - 2 * floor($cap / 4)
    let c2 = floor($cap / 4) - 2 * floor($cap / 8)
    let c3 = floor($cap / 8)
    let b0 = $bias - 2 * floor($bias / 2)
    let b1 = floor($bias / 2) - 2 * floor($bias / 4)
    let b2 = floor($bias / 4)
    let up = 1e3 + 1e12 * (1 - c0)
    let down = 1e3 + 1e12 * c0
    alter r.xboard.xpins.rcap0up = $&up
    alter r.xboard.xpins.rcap0down = $&down
    let up = 1e3 + 1e12 * (1 - c1)
    let down = 1e3 + 1e12 * c1
    alter r.xboard.xpins.rcap1up = $&up
    alter r.xboard.xpins.rcap1down = $&down
    let up = 1e3 + 1e12 * (1 - c2)
    let down = 1e3 + 1e12 * c2
    alter r.xboard.xpins.rcap2up = $&up
    alter r.xboard.xpins.rcap2down = $&down
    let up = 1e3 + 1e12 * (1 - c3)
    let down = 1e3 + 1e12 * c3
    alter r.xboard.xpins.rcap3up = $&up
    alter r.xboard.xpins.rcap3down = $&down
    let up = 1e3 + 1e12 * (1 - b0)
    let down = 1e3 + 1e12 * b0
    alter r.xboard.xpins.rbias0up = $&up
    alter r.xboard.xpins.rbias0down = $&down
    let up = 1e3 + 1e12 * (1 - b1)
    let down = 1e3 + 1e12 * b1
    alter r.xboard.xpins.rbias1up = $&up
    alter r.xboard.xpins.rbias1down = $&down
    let up = 1e3 + 1e12 * (1 - b2)
    let down = 1e3 + 1e12 * b2
    alter r.xboard.xpins.rbias2up = $&up
    alter r.xboard.xpins.rbias2down = $&down
    sp dec 40 1e8 1e10
    let Rbase = 50
    wrs2p codes_{$hl}_{$cap}_{$bias}.s2p
    * Each sp leaves a plot of every node; kept, they doubled the run.
    destroy all
  end
end
end
.endc
.end
