* grucap_core: both oscillators with their trim legs, the swap matrix and Cref

.subckt grucap_core VDDA VSS PB NB OSC1_EN OSC2_EN SWAP
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 CX OSC1 OSC2

* oscillator 1
xosc1 VDDA VSS PB NB OSC1_EN CM1 T1 OSC1 grucap_osc
xtrim1 VDDA VSS PB OSC1_EN TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 CM1 grucap_trim

* oscillator 2
xosc2 VDDA VSS PB NB OSC2_EN CM2 T2 OSC2 grucap_osc
xtrim2 VDDA VSS PB OSC2_EN TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 CM2 grucap_trim

* loads
xswap VDDA VSS SWAP T1 T2 CX CREF grucap_swap
xcref CREF VSS grucap_cref

.ends grucap_core
