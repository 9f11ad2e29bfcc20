* the analog macro held in the direct state with one sensor, as ratio_gain.py runs it

* supplies, ramped in 1 us from 0 V as every node starts
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})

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

xmacro vdda 0 en test_en run_b run_b swap_b code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cx osc1 osc2 tp1 tp2 grucap
xsensor cx vdda 0 sensor cx={cx}

* the logic's input cells as loads
xl1 l1 osc1 vddd 0 sg13g2_buf_1
xl2 l2 osc2 vddd 0 sg13g2_buf_1

{edge_stop}
* ratio_gain.py reads both periods from the edges that wrdata writes; the run ends at the
* seventh OSC1 edge after the release, or at the time that the period budget allows
.control
set num_threads=1
save v(osc1) v(osc2) v(xmacro.xcore.t1) v(xmacro.xcore.t2) v(edges_done)
stop when v(edges_done) > 0.5
tran 20n {tstop} 0 200n uic
wrdata {trips} v(xmacro.xcore.t1) v(osc1) v(xmacro.xcore.t2) v(osc2)
.endc
