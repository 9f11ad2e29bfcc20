* grucap: the analog macro (bias, drawn core, test-pin buffers)
* grucap_core is not included here: sign-off supplies it, extracted from the layout or as
* its SPICE level in grucap_core.spice, so that it is never defined twice.

.subckt grucap VDDA VSS EN TEST_EN OSC1_EN OSC2_EN SWAP
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 CX OSC1 OSC2 TP1 TP2

xbias VDDA VSS EN PB NB grucap_bias

xcore VDDA VSS PB NB OSC1_EN OSC2_EN SWAP
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 CX OSC1 OSC2 grucap_core

* test pins
xtp1 VDDA VSS TEST_EN OSC1 TP1 grucap_tpbuf
xtp2 VDDA VSS TEST_EN OSC2 TP2 grucap_tpbuf

.ends grucap
