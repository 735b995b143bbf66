* package, reference, code pins and tester load
.subckt pins SUPPLY IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN EN HL VDET VDD VSS VSSIN cap=7 bias=0 enable=1
+ linearity=0 power_start=1 power_off=1 power_on=2 edge=2n bond=1n ground=0.3n
* package: supply bond, and each ground pin to the board's ground
LBOND SUPPLY BOND {bond}
RBOND BOND VDD 0.2
LGROUND GROUNDBOND VSS {ground}
RGROUND GROUNDBOND 0 0.1
LINPUT INPUTBOND VSSIN {ground}
RINPUT INPUTBOND 0 0.1

* reference current, 10 Mohm source on the SoC's own supply
VREFERENCE REFERENCE 0 {vdd}
IREF REFERENCE IREF 20u
RIREF REFERENCE IREF 10meg

* code pins from the supply through 1 kohm
RCAP0UP VDD CAP0 {1k + 1t*(1 - (cap - 2*floor(cap/2)))}
RCAP0DOWN CAP0 VSS {1k + 1t*(cap - 2*floor(cap/2))}
RCAP1UP VDD CAP1 {1k + 1t*(1 - (floor(cap/2) - 2*floor(cap/4)))}
RCAP1DOWN CAP1 VSS {1k + 1t*(floor(cap/2) - 2*floor(cap/4))}
RCAP2UP VDD CAP2 {1k + 1t*(1 - (floor(cap/4) - 2*floor(cap/8)))}
RCAP2DOWN CAP2 VSS {1k + 1t*(floor(cap/4) - 2*floor(cap/8))}
RCAP3UP VDD CAP3 {1k + 1t*(1 - floor(cap/8))}
RCAP3DOWN CAP3 VSS {1k + 1t*floor(cap/8)}
RBIAS0UP VDD BIAS0 {1k + 1t*(1 - (bias - 2*floor(bias/2)))}
RBIAS0DOWN BIAS0 VSS {1k + 1t*(bias - 2*floor(bias/2))}
RBIAS1UP VDD BIAS1 {1k + 1t*(1 - (floor(bias/2) - 2*floor(bias/4)))}
RBIAS1DOWN BIAS1 VSS {1k + 1t*(floor(bias/2) - 2*floor(bias/4))}
RBIAS2UP VDD BIAS2 {1k + 1t*(1 - floor(bias/4))}
RBIAS2DOWN BIAS2 VSS {1k + 1t*floor(bias/4)}
RENABLEUP VDD DET_EN {1k + 1t*(1 - enable)}
RENABLEDOWN DET_EN VSS {1k + 1t*enable}
RLINEARITYUP VDD HL {1k + 1t*(1 - linearity)}
RLINEARITYDOWN HL VSS {1k + 1t*linearity}

* EN from the SoC's driver through 1 kohm: on from the start unless
* power_start is 0, off at power_off and on again at power_on, with real edges
VPOWER POWER 0 pwl(0 {vdd*power_start} {power_off} {vdd*power_start} {power_off + edge} 0 {power_on} 0 {power_on + edge} {vdd})
RPOWER POWER EN 1k

* tester load on the test pin
RTESTER VDET 0 1meg
CTESTER VDET 0 10p

.ends pins
