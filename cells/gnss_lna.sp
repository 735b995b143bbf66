* GNSS L1 LNA macro: the five drawn blocks

.subckt gnss_lna RFIN SRC OUT RAIL RFOUT IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN EN HL VDET VDD VSS
XCORE RFIN SRC OUT REF VCAS RAIL VDD VSS lna_core
XBANK OUT CAP0 CAP1 CAP2 CAP3 EN RAIL VSS trim_bank
XBIAS IREF BIAS0 BIAS1 BIAS2 EN REF RFIN VCAS NB RAIL VSS bias_dac
XBUFFER OUT RFOUT NB HL RAIL VSS out_buffer
* The tester's reading divides by the supply, so the detector's load hangs
* on the pin rather than behind the rail's feed resistor.
XDETECTOR RFOUT VDET NB DET_EN EN VDD VSS env_detector
.ends gnss_lna
