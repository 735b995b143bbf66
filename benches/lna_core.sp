LNA core mirror ratio, DC
.option reltol=1e-4

VSUPPLY VDD 0 {vdd}
VCASCODE VCAS 0 0.85
* 20 uA into REF; GATE sits on REF, as through the bias block's rppd at DC
IREF VDD REFIN 20u
VREFSENSE REFIN REF 0
* Ls's DC loss
VM1SENSE SRC SRCLOSS 0
RLS SRCLOSS 0 2.3

XDUT REF SRC VDD REF VCAS VDD VDD 0 lna_core

.control
set num_threads=1
op
let mirror_ratio = i(vm1sense)/i(vrefsense)
print mirror_ratio
.endc
.end
