GNSS LNA mirror ratio I(M1)/I(REF) at every BIAS code, at 1.08 and 1.32 V
* The bias block and the core as in the macro, with sense sources in REF and in Ls's return.
.param bias_code=0
.option reltol=1e-4

VSUPPLY VDD 0 {vdd}
IREF VDD IREF 20u
RIREF VDD IREF 10meg
RBIAS0UP VDD BIAS0 {1k + 1t*(1 - (bias_code - 2*floor(bias_code/2)))}
RBIAS0DOWN BIAS0 0 {1k + 1t*(bias_code - 2*floor(bias_code/2))}
RBIAS1UP VDD BIAS1 {1k + 1t*(1 - (floor(bias_code/2) - 2*floor(bias_code/4)))}
RBIAS1DOWN BIAS1 0 {1k + 1t*(floor(bias_code/2) - 2*floor(bias_code/4))}
RBIAS2UP VDD BIAS2 {1k + 1t*(1 - floor(bias_code/4))}
RBIAS2DOWN BIAS2 0 {1k + 1t*floor(bias_code/4)}

XBIAS IREF BIAS0 BIAS1 BIAS2 RAIL REFDAC GATE VCAS NB RAIL 0 bias_dac
VREFSENSE REFDAC REF 0
XCORE GATE SRC OUT REF VCAS RAIL VDD 0 lna_core
* Ls of the top netlist, and its ground pin's 0.1 ohm
XLS SRC SRCRETURN inductor l=2.2n q=10
VM1SENSE SRCRETURN PIN 0
RPIN PIN 0 0.1
XLTANK OUT RAIL inductor l=2.8n q=10
* the board's starting guesses (benches/board.inc)
.nodeset v(iref)=0.42 v(xbias.turn)=0.57 v(xbias.copy_gate)=0.57
.nodeset v(xbias.nb_diode)=0.58 v(nb)=0.58 v(ref)=0.49 v(vcas)=0.84

.control
set num_threads=1
* Extremes are carried in shell variables, because each op makes a new plot.
set least = 1e9
set most = 0
foreach supply 1.08 1.32
  foreach code 0 1 2 3 4 5 6 7
    alterparam vdd={$supply}
    alterparam bias_code={$code}
    reset
    op
    let ratio = i(vm1sense)/i(vrefsense)
    echo "ratio at $supply V, code $code: $&ratio"
    let low = ($least + ratio - abs($least - ratio))/2
    let high = ($most + ratio + abs($most - ratio))/2
    set least = "$&low"
    set most = "$&high"
  end
end
let spread = 100*($most/$least - 1)
echo "mirror_ratio_min = $least"
echo "mirror_ratio_max = $most"
echo "mirror_spread_pct = $&spread"
.endc
.end
