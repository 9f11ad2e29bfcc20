grucap ratio_gain: periods in the direct state at Cx = 2.2, 4.7 and 6.8 pF
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../spice/grucap.spice
.include sensor.spice

.param vdd=1.2

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* enables after the bias settles, through standard cells as the logic drives them
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_s en 1k
vrun run_s 0 pwl(0 0 20u 0 20.01u {vdd})
rrun run_s run 1k
xbrun run_b run vddd 0 sg13g2_buf_1
xbsw swap_b 0 vddd 0 sg13g2_buf_1
rtest test_en 0 10k

* trim codes at mid-scale, 1000b
rt3 code_3 vdda 10k
rt0 code_0 0 10k

* one macro for each sensor value
xa vdda 0 en test_en run_b run_b swap_b code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cxa osc1a osc2a tp1a tp2a grucap
xb vdda 0 en test_en run_b run_b swap_b code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cxb osc1b osc2b tp1b tp2b grucap
xc vdda 0 en test_en run_b run_b swap_b code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cxc osc1c osc2c tp1c tp2c grucap
xsa cxa vdda 0 sensor cx=2.2p
xsb cxb vdda 0 sensor cx=4.7p
xsc cxc vdda 0 sensor cx=6.8p

* the logic's input cells as loads
xla1 la1 osc1a vddd 0 sg13g2_buf_1
xla2 la2 osc2a vddd 0 sg13g2_buf_1
xlb1 lb1 osc1b vddd 0 sg13g2_buf_1
xlb2 lb2 osc2b vddd 0 sg13g2_buf_1
xlc1 lc1 osc1c vddd 0 sg13g2_buf_1
xlc2 lc2 osc2c vddd 0 sg13g2_buf_1

* periods over four cycles after the first
.meas tran tx_a_first when v(osc1a)='vdd/2' rise=2
.meas tran tx_a_last when v(osc1a)='vdd/2' rise=6
.meas tran tr_a_first when v(osc2a)='vdd/2' rise=2
.meas tran tr_a_last when v(osc2a)='vdd/2' rise=6
.meas tran tx_b_first when v(osc1b)='vdd/2' rise=2
.meas tran tx_b_last when v(osc1b)='vdd/2' rise=6
.meas tran tr_b_first when v(osc2b)='vdd/2' rise=2
.meas tran tr_b_last when v(osc2b)='vdd/2' rise=6
.meas tran tx_c_first when v(osc1c)='vdd/2' rise=2
.meas tran tx_c_last when v(osc1c)='vdd/2' rise=6
.meas tran tr_c_first when v(osc2c)='vdd/2' rise=2
.meas tran tr_c_last when v(osc2c)='vdd/2' rise=6

.control
set num_threads=1
save v(osc1a) v(osc2a) v(osc1b) v(osc2b) v(osc1c) v(osc2c)
tran 20n 600u 0 200n uic
.endc
.end
