grucap_core bench: the core on its bias with the sensor model, three direct and one swapped load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/grucap_bias.spice
.include ../benches/sensor.spice

.param vdd=1.2

* supplies, ramped in 1 us from 0 V as every node starts
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})

* bias on at 1 us, oscillators released at 20 us through standard cells
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_s en 1k
vrun run_s 0 pwl(0 0 20u 0 20.01u {vdd})
rrun run_s run 1k
xbrun run_b run vddd 0 sg13g2_buf_1
xbdirect direct swap_low vddd 0 sg13g2_buf_1
rlow swap_low 0 10k
xbswapped swapped swap_high vddd 0 sg13g2_buf_1
rhigh swap_high vddd 10k

* trim codes at mid-scale, 1000b
rt3 code_3 vdda 10k
rt0 code_0 0 10k

* one core and bias per load: 2.2, 4.7 and 6.8 pF direct, 1.0 pF swapped
xbias1 vdda 0 en pb1 nb1 grucap_bias
xcore1 vdda 0 pb1 nb1 run_b run_b direct code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cx1 osc1_1 osc2_1 grucap_core
xsensor1 cx1 vdda 0 sensor cx=2.2p
xbias2 vdda 0 en pb2 nb2 grucap_bias
xcore2 vdda 0 pb2 nb2 run_b run_b direct code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cx2 osc1_2 osc2_2 grucap_core
xsensor2 cx2 vdda 0 sensor cx=4.7p
xbias3 vdda 0 en pb3 nb3 grucap_bias
xcore3 vdda 0 pb3 nb3 run_b run_b direct code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cx3 osc1_3 osc2_3 grucap_core
xsensor3 cx3 vdda 0 sensor cx=6.8p
xbias4 vdda 0 en pb4 nb4 grucap_bias
xcore4 vdda 0 pb4 nb4 run_b run_b swapped code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cx4 osc1_4 osc2_4 grucap_core
xsensor4 cx4 vdda 0 sensor cx=1.0p

* the logic's input cells as loads
xl11 l11 osc1_1 vddd 0 sg13g2_buf_1
xl21 l21 osc2_1 vddd 0 sg13g2_buf_1
xl12 l12 osc1_2 vddd 0 sg13g2_buf_1
xl22 l22 osc2_2 vddd 0 sg13g2_buf_1
xl13 l13 osc1_3 vddd 0 sg13g2_buf_1
xl23 l23 osc2_3 vddd 0 sg13g2_buf_1
xl14 l14 osc1_4 vddd 0 sg13g2_buf_1
xl24 l24 osc2_4 vddd 0 sg13g2_buf_1

* periods over four cycles after the first; in the swapped core OSC2 carries Cx
.meas tran tx_first_1 when v(osc1_1)='vdd/2' rise=2
.meas tran tx_last_1 when v(osc1_1)='vdd/2' rise=6
.meas tran tr_first_1 when v(osc2_1)='vdd/2' rise=2
.meas tran tr_last_1 when v(osc2_1)='vdd/2' rise=6
.meas tran tx_first_2 when v(osc1_2)='vdd/2' rise=2
.meas tran tx_last_2 when v(osc1_2)='vdd/2' rise=6
.meas tran tr_first_2 when v(osc2_2)='vdd/2' rise=2
.meas tran tr_last_2 when v(osc2_2)='vdd/2' rise=6
.meas tran tx_first_3 when v(osc1_3)='vdd/2' rise=2
.meas tran tx_last_3 when v(osc1_3)='vdd/2' rise=6
.meas tran tr_first_3 when v(osc2_3)='vdd/2' rise=2
.meas tran tr_last_3 when v(osc2_3)='vdd/2' rise=6
.meas tran tx_first_4 when v(osc2_4)='vdd/2' rise=2
.meas tran tx_last_4 when v(osc2_4)='vdd/2' rise=6
.meas tran tr_first_4 when v(osc1_4)='vdd/2' rise=2
.meas tran tr_last_4 when v(osc1_4)='vdd/2' rise=6

.control
set num_threads=1
save v(osc1_1) v(osc2_1) v(osc1_2) v(osc2_2) v(osc1_3) v(osc2_3) v(osc1_4) v(osc2_4)
tran 20n 520u 0 200n uic
.endc
.end
