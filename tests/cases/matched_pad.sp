Matched resistive T pad between the rf bench's ports
* 290 K, so a matched pad's noise figure equals its loss
.temp 16.85
.param series=8.55 shunt=141.9
VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
RIN PORT1 MID {series}
RSHUNT MID 0 {shunt}
ROUT MID PORT2 {series}
.control
set num_threads=1
* the rf bench's noise lines follow
.endc
.end
