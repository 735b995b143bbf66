* GNSS L1 LNA macro: leaf blocks, lumped inductors and wiring estimates

.subckt gnss_lna RFIN RFOUT IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN VDET VDD VSS
XCORE RFIN SRC OUT REF VCAS VDD VSS lna_core
XBANK OUT CAP0 CAP1 CAP2 CAP3 VDD VSS trim_bank
XBIAS IREF BIAS0 BIAS1 BIAS2 REF RFIN VCAS NB VDD VSS bias_dac
XBUFFER OUT RFOUT NB VDD VSS out_buffer
XDETECTOR RFOUT VDET NB DET_EN VDD VSS env_detector

* lumped inductors beside the core
XLS SRC VSS inductor l=1.6n q=10
XLTANK OUT VDD inductor l=5n q=10

* pad with the SoC's ESD, estimate
CPAD RFIN VSS 150f
* tank node across core, bank and buffer, estimate
CWIRETANK OUT VSS 40f
* RFOUT route to its pad, estimate
CWIREOUT RFOUT VSS 30f
.ends gnss_lna
