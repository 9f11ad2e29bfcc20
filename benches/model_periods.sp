* the analog macro held in one state with one sensor, as model_blocks.py runs it, with the swapped opening

* supplies, ramped in 1 us from 0 V as every node starts
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})

* bias on at 1 us, both oscillators released together at 20 us, SWAP fixed for the run
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_s en 1k
vrun run_s 0 pwl(0 0 20u 0 20.01u {vdd})
rrun run_s run 1k
vswap swap_s 0 {swap*vdd}
rswap swap_s swap 1k
xbrun run_b run vddd 0 sg13g2_buf_1
xbsw swap_b swap vddd 0 sg13g2_buf_1
rtest test_en 0 10k

* trim codes at mid-scale, 1000b
rt3 code_3 vdda 10k
rt0 code_0 0 10k

xmacro vdda 0 en test_en osc1_en osc2_en swap_b code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cx osc1 osc2 tp1 tp2 grucap
xsensor cx vdda 0 sensor cx={cx}

* the logic's input cells as loads
xl1 l1 osc1 vddd 0 sg13g2_buf_1
xl2 l2 osc2 vddd 0 sg13g2_buf_1

* both enables as grucap_ctrl drives them: OSC2's: with the run, and, when the opening is armed, held low for
* the one OSC1 pulse that follows the next OSC1 fall; bridges, delays and cells as in the IP wrapper
varm arm_s 0 pwl(0 0 {tarm} 0 {tarm+10n} {opening*vdd})
aread [l1 run_b arm_s] [d_osc1 d_run d_arm] open_adc
aosc1n d_osc1 d_osc1n open_inv
aq1 d_arm d_osc1n null null d_q1 d_q1b open_ff
aq2 d_q1 d_osc1n null null d_q2 d_q2b open_ff
ahold [d_q1 d_q2b d_osc1] d_hold open_and
aholdn d_hold d_holdn open_inv
aen1 [d_run d_run] d_en1 open_out
aen2 [d_run d_holdn] d_en2 open_out
adrive [d_en1 d_en2] [en1_d en2_d] open_dac
xbe1 osc1_en en1_d vddd 0 sg13g2_buf_1
xbe2 osc2_en en2_d vddd 0 sg13g2_buf_1
.model open_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model open_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model open_inv d_inverter rise_delay=1p fall_delay=1p
.model open_and d_and rise_delay=1p fall_delay=1p
.model open_ff d_dff clk_delay=1p set_delay=1p reset_delay=1p
.model open_out d_and rise_delay=10n fall_delay=10n

{edge_stop}
.control
set num_threads=1
save v(osc1) v(osc2) v(osc2_en) v(xmacro.xcore.t1) v(xmacro.xcore.t2) v(xmacro.xcore.xosc1_vr) v(xmacro.xcore.xosc2_vr) v(edges_done)
stop when v(edges_done) > 0.5
tran 20n {tstop} 0 200n uic
wrdata {trips} v(xmacro.xcore.t1) v(osc1) v(xmacro.xcore.t2) v(osc2)
wrdata {levels} v(xmacro.xcore.xosc1_vr) v(xmacro.xcore.xosc2_vr) v(osc2_en)
.endc
