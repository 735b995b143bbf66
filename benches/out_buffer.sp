Output buffer gain into 50 ohm at 1.6 GHz

VSUPPLY VDD 0 {vdd}
* buffer's own supply current
VSENSE VDD BUFFERVDD 0
* IN at its DC level in the macro, 1 V AC
VIN IN 0 dc {vdd} ac 1

* NB as bias_dac makes it: 21 uA into a diode, 20 kohm and 2 pF
INB VDD NBDIODE 21u
XMNB NBDIODE NBDIODE 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRNB NBDIODE NB 0 rppd w=0.5u l=39u
XCNB NB 0 cap_cmim w=37u l=37u

* HL low, the trimmed state
XDUT IN RFOUT NB 0 BUFFERVDD 0 out_buffer
RLOAD RFOUT 0 50

.control
set num_threads=1
op
let idd_ma = 1e3*i(vsense)
echo "idd_ma = $&idd_ma"
ac lin 1 1.6e9 1.6e9
let gain = abs(v(rfout)/v(in))
echo "gain = $&gain"
.endc
.end
