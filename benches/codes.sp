GNSS LNA stability at every CAP and BIAS code
* The tester steps through every code, so mu must hold at each of the 128.
.include benches/board.inc
.param cap_code=0 bias_code=0
.option method=gear reltol=1e-4

VSUPPLY SUPPLY 0 {vdd}
VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
XBOARD PORT1 PORT2 VDET SUPPLY board cap={cap_code} bias={bias_code}

.control
set num_threads=1
foreach cap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bias 0 1 2 3 4 5 6 7
    alterparam cap_code={$cap}
    alterparam bias_code={$bias}
    reset
    sp dec 40 1e8 1e10
    let Rbase = 50
    wrs2p codes_{$cap}_{$bias}.s2p
  end
end
.endc
.end
