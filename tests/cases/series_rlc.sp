Series RLC on port 1, 100 ohm on port 2
.param resistance=50
VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
RSERIES PORT1 MIDDLE {resistance}
LSERIES MIDDLE INNER 8n
CSERIES INNER 0 1.2p
VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
RLOAD PORT2 0 100
.control
set num_threads=1
sp lin 21 1.0e9 2.0e9
let Rbase = 50
wrs2p series_rlc.s2p
.endc
.end
