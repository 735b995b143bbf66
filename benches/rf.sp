GNSS LNA S-parameters and noise at fixed codes
* benches/rf.tcl sets the codes that the trim picked on the model
.include benches/board.inc
.param cap_code=4 bias_code=7 bond=1n ground=0.3n lg=11.6n
* 0 on a mismatch sample, whose rows read only S21, its peak and NF at 1.6 GHz
.csparam every_figure=1
.option method=gear reltol=1e-4

VSUPPLY SUPPLY 0 {vdd}
VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
XBOARD PORT1 PORT2 VDET SUPPLY board cap={cap_code} bias={bias_code} bond={bond} ground={ground} lg={lg}

.control
set num_threads=1

op
let idd_ma = -1e3 * i(vsupply)
echo "idd_ma = $&idd_ma"

* wrs2p refuses to write without an Rbase vector in the plot
sp lin 161 1.2e9 2e9
let Rbase = 50
wrs2p rf_band.s2p

* port impedances are noiseless, so the input noise is the macro's and the board's alone
noise v(PORT2) VPORT1 lin 1 1.6e9 1.6e9
wrdata rf_noise.dat inoise_spectrum

if every_figure
  sp dec 40 1e8 1e10
  let Rbase = 50
  wrs2p rf_wide.s2p
  * across the band, for the datasheet; a sweep leaves its integrated plot current
  noise v(PORT2) VPORT1 lin 9 1.4e9 1.8e9
  setplot previous
  wrdata rf_noise_band.dat inoise_spectrum
  * HL high at the picked codes, by the pin's pull resistors
  alter r.xboard.xpins.rlinearityup = 1k
  alter r.xboard.xpins.rlinearitydown = 1t
  op
  let idd_high_ma = -1e3 * i(vsupply)
  echo "idd_high_ma = $&idd_high_ma"
  sp lin 3 1.5e9 1.7e9
  let Rbase = 50
  wrs2p rf_band_high.s2p
  noise v(PORT2) VPORT1 lin 1 1.6e9 1.6e9
  wrdata rf_noise_high.dat inoise_spectrum
  alterparam bias_code=0
  reset
  noise v(PORT2) VPORT1 lin 1 1.6e9 1.6e9
  wrdata rf_noise_lowest.dat inoise_spectrum
end
.endc
.end
