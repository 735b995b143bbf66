Trim bank capacitance at codes 0 and 15
.param code=0
.option method=gear

VSUPPLY VDD 0 {vdd}
* OUT at its DC level, 1 V AC
VOUT OUT 0 dc {vdd} ac 1

* code pins from VDD or VSS through 1 kohm
RCAP0UP VDD CAP0 {1k + 1t*(1 - (code - 2*floor(code/2)))}
RCAP0DOWN CAP0 0 {1k + 1t*(code - 2*floor(code/2))}
RCAP1UP VDD CAP1 {1k + 1t*(1 - (floor(code/2) - 2*floor(code/4)))}
RCAP1DOWN CAP1 0 {1k + 1t*(floor(code/2) - 2*floor(code/4))}
RCAP2UP VDD CAP2 {1k + 1t*(1 - (floor(code/4) - 2*floor(code/8)))}
RCAP2DOWN CAP2 0 {1k + 1t*(floor(code/4) - 2*floor(code/8))}
RCAP3UP VDD CAP3 {1k + 1t*(1 - floor(code/8))}
RCAP3DOWN CAP3 0 {1k + 1t*floor(code/8)}

XDUT OUT CAP0 CAP1 CAP2 CAP3 VDD VDD 0 trim_bank

.control
set num_threads=1
* C = Im(I)/(2 pi f V), I into OUT
ac lin 1 1.6e9 1.6e9
let c_low = -imag(i(vout))/(2*pi*1.6e9)*1e12
echo "c_code0_pf = $&c_low"
alterparam code=15
reset
ac lin 1 1.6e9 1.6e9
let c_high = -imag(i(vout))/(2*pi*1.6e9)*1e12
echo "c_code15_pf = $&c_high"
let ratio = c_high/ac1.c_low
echo "c_ratio = $&ratio"
.endc
.end
