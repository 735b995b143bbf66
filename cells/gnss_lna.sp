* GNSS L1 LNA macro: leaf blocks, lumped inductors and wiring estimates

.subckt gnss_lna RFIN RFOUT IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN EN HL VDET VDD VSS VSSIN
XCORE RFIN SRC OUT REF VCAS RAIL VDD VSS lna_core
XBANK OUT CAP0 CAP1 CAP2 CAP3 EN RAIL VSS trim_bank
XBIAS IREF BIAS0 BIAS1 BIAS2 EN REF RFIN VCAS NB RAIL VSS bias_dac
XBUFFER OUT RFOUT NB HL RAIL VSS out_buffer
* The tester's reading divides by the supply, so the detector's load hangs
* on the pin rather than behind the rail's feed resistor.
XDETECTOR RFOUT VDET NB DET_EN EN VDD VSS env_detector

* lumped inductors beside the core
XLS SRC VSSIN inductor l=2.2n q=10
XLTANK OUT RAIL inductor l=2.8n q=10

* pad with the SoC's ESD, estimate
CPAD RFIN VSS 150f
* pad to M1's gate, estimate
CWIREGATE RFIN VSS 50f
* tank node across core, bank and buffer, estimate
CWIRETANK OUT VSS 40f
* RFOUT route to its pad, estimate
CWIREOUT RFOUT VSS 30f
.ends gnss_lna
