Bias DAC reference current at every code
.param code=0

VSUPPLY VDD 0 {vdd}

* reference current, 10 Mohm source
IREF VDD IREF 20u
RIREF VDD IREF 10meg

* code pins from the supply through 1 kohm
RBIAS0UP VDD BIAS0 {1k + 1t*(1 - (code - 2*floor(code/2)))}
RBIAS0DOWN BIAS0 0 {1k + 1t*(code - 2*floor(code/2))}
RBIAS1UP VDD BIAS1 {1k + 1t*(1 - (floor(code/2) - 2*floor(code/4)))}
RBIAS1DOWN BIAS1 0 {1k + 1t*(floor(code/2) - 2*floor(code/4))}
RBIAS2UP VDD BIAS2 {1k + 1t*(1 - floor(code/4))}
RBIAS2DOWN BIAS2 0 {1k + 1t*floor(code/4)}

XDUT IREF BIAS0 BIAS1 BIAS2 VDD REF GATE VCAS NB VDD 0 bias_dac

* core's Mref, diode-connected, with its source resistor
VSENSE REF LOAD 0
XMREF LOAD LOAD SOURCE 0 sg13_lv_nmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
RSOURCE SOURCE 0 88
RGATE GATE 0 1g

.control
set num_threads=1
let currents = vector(8)
let index = 0
while index < 8
  alterparam code = $&index
  reset
  op
  let const.currents[const.index] = vsense#branch
  let const.index = const.index + 1
end
setplot const
let steps = currents[1,7] - currents[0,6]
let ref_step_min_ua = 1e6*vecmin(steps)
let ref_code0_ua = 1e6*currents[0]
print currents
print ref_step_min_ua ref_code0_ua
.endc
.end
