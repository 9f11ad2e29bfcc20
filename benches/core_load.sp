* one load of the extracted core, as core.py and coupling.py run it

* supplies, ramped in 1 us from 0 V as every node starts
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})

* bias on at 1 us, oscillators released at 20 us through standard cells
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_s en 1k
vrun run_s 0 pwl(0 0 20u 0 20.01u {vdd})
rrun run_s run 1k
xbrun run_b run vddd 0 sg13g2_buf_1
vswap swap_s 0 {swapped*vdd}
rswap swap_s swap_in 10k
xbswap swap swap_in vddd 0 sg13g2_buf_1

* trim codes at mid-scale, 1000b
rt3 code_3 vdda 10k
rt0 code_0 0 10k

xbias vdda 0 en pb nb grucap_bias
xcore vdda 0 pb nb run_b run_b swap code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cx osc1 osc2 grucap_core
xsensor cx vdda 0 sensor cx={cx}

* the logic's input cells as loads
xl1 l1 osc1 vddd 0 sg13g2_buf_1
xl2 l2 osc2 vddd 0 sg13g2_buf_1

{edge_stop}
* the run ends at the counted edges, or at the bench's time limit if they do not come
.control
set num_threads=1
save v(xcore.t1) v(osc1) v(xcore.t2) v(osc2) v(edges_done)
stop when v(edges_done) > 0.5
tran 20n {tstop} 0 200n uic
wrdata {trips} v(xcore.t1) v(osc1) v(xcore.t2) v(osc2)
.endc
