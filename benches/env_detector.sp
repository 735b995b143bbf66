Detector reading at a fixed 1.6 GHz tone
* 45.6 mV through 31 ohm into 50 ohm: about 27.7 mV on IN, the buffer's
* drive of RFOUT in the macro
.param tone=45.6m tone_on=5n
.option method=trap

VSUPPLY VDD 0 {vdd}

* NB as bias_dac makes it: 21 uA into its diode, 20 kohm and 2 pF
INB VDD NBDIODE 21u
XMNB NBDIODE NBDIODE 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRNB NBDIODE NB 0 rppd w=0.5u l=39u
XCNB NB 0 cap_cmim w=37u l=37u

* enable from the supply through 1 kohm
RENABLE VDD DET_EN 1k

* tone source
VSOURCE SOURCE 0 dc 0 sin(0 {tone} 1.6g {tone_on})
RSOURCE SOURCE IN 31
RLOAD IN 0 50

XDUT IN VDET NB DET_EN VDD VDD 0 env_detector

* tester
RTESTER VDET 0 1meg
CTESTER VDET 0 10p

.control
set num_threads=1
save v(VDET) v(IN) v(VDD)
* trapezoidal: gear damps the tone; 20 ps is the reading's converged step
* (doc/detector_law.md)
* The run starts from the operating point, so 5 ns before the tone give VDET off.
tran 20p 605n 0 20p
meas tran vdet_off avg v(VDET) from=0 to=5n
meas tran vdet_on avg v(VDET) from=555n to=605n
meas tran in_amplitude pp v(IN) from=555n to=605n
let vdd_level = v(VDD)[0]
let reading = (vdet_off - vdet_on)/(vdd_level - vdet_off)
let in_mv = 500*in_amplitude
echo "vdet_off = $&vdet_off"
echo "vdet_on = $&vdet_on"
echo "in_mv = $&in_mv"
echo "reading = $&reading"
.endc
.end
