* Application board around the macro's model, as around the transistors
.include benches/pins.inc

.subckt model_board PORT1 PORT2 VDET SUPPLY cap=7 bias=0 enable=1 linearity=0 power_start=1 power_off=1 power_on=2
+ lg=11.6n bond=1n ground=0.3n
* off-chip input network
CBLOCK PORT1 LGIN 22p
XLG LGIN LGEND inductor l={lg} q=30
* input current probe
VRFIN LGEND RFIN 0
XPINS SUPPLY IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN EN HL VDET VDD VSS VSSIN pins cap={cap} bias={bias} enable={enable}
+ linearity={linearity} power_start={power_start} power_off={power_off} power_on={power_on} bond={bond} ground={ground}
* the VDD pin's own current; the code pins' pulls hang on VDD before it
VPIN VDD VDDPIN 0
NDUT RFIN PORT2 IREF CAP0 CAP1 CAP2 CAP3 BIAS0 BIAS1 BIAS2 DET_EN EN HL VDET VDDPIN VSS VSSIN gnss_lna_fit
.ends model_board
