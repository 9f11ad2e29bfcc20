* grucap_ip: the analog macro with grucap_ctrl in d_cosim, as a bench sees the IP
* The logic's pins pass through kit standard cells on VDDD, so every analog pin
* is driven by, or drives, a real gate. The bridges only turn the cells' levels
* into events for Icarus.

.subckt grucap_ip VDDA VDDD VSS CX EN RST_N START MODE TEST_EN TEST_SWAP
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ N9 N8 N7 N6 N5 N4 N3 N2 N1 N0 M6 M5 M4 M3 M2 M1 M0 SWAPPED DONE ERR TP1 TP2

xmacro VDDA VSS EN TEST_EN OSC1_EN OSC2_EN SWAP
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 CX OSC1 OSC2 TP1 TP2 grucap

* logic inputs through standard cells
xbrst rst_b RST_N VDDD VSS sg13g2_buf_1
xben en_b EN VDDD VSS sg13g2_buf_1
xbstart start_b START VDDD VSS sg13g2_buf_1
xbmode mode_b MODE VDDD VSS sg13g2_buf_1
xbtest test_en_b TEST_EN VDDD VSS sg13g2_buf_1
xbtswap test_swap_b TEST_SWAP VDDD VSS sg13g2_buf_1
xbosc1 osc1_b OSC1 VDDD VSS sg13g2_buf_1
xbosc2 osc2_b OSC2 VDDD VSS sg13g2_buf_1
aread [en_b osc2_b osc1_b test_swap_b test_en_b mode_b start_b rst_b]
+ [d_en d_osc2 d_osc1 d_test_swap d_test_en d_mode d_start d_rst] to_logic

* the logic, with its vectors most significant bit first
actl [d_en d_osc2 d_osc1 d_test_swap d_test_en d_mode d_start d_rst]
+ [d_swap d_osc2_en d_osc1_en d_err d_done d_swapped d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0] grucap_ctrl_logic

* logic outputs to the core through standard cells
adrive [d_osc1_en d_osc2_en d_swap] [osc1_en_d osc2_en_d swap_d] to_cells
xbe1 OSC1_EN osc1_en_d VDDD VSS sg13g2_buf_1
xbe2 OSC2_EN osc2_en_d VDDD VSS sg13g2_buf_1
xbsw SWAP swap_d VDDD VSS sg13g2_buf_1

* result pins, for the bench to read
aresult [d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_swapped d_done d_err]
+ [N9 N8 N7 N6 N5 N4 N3 N2 N1 N0 M6 M5 M4 M3 M2 M1 M0 SWAPPED DONE ERR] to_pins

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model to_cells dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model to_pins dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model grucap_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/grucap_ctrl_cosim.vvp"] delay=10n

.ends grucap_ip
