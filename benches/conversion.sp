* one conversion of grucap_ip with the sensor model, as convert.py and one.py run it

* supplies, ramped in 1 us from 0 V as every node starts
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})

* pins, each through a source resistance with real edges
* A conversion that RST_N ends comes first, and START follows RST_N by the least gap of 1 us.
* With tabort past the run's end and starts = 1, the first conversion is the one measured.
ven en_s 0 pwl(0 0 8u 0 8.01u {vdd})
vrst rst_s 0 pwl(0 0 9u 0 9.01u {vdd} {tabort} {vdd} {tabort+10n} 0 {tabort+0.5u} 0 {tabort+0.51u} {vdd})
vstart start_s 0 pwl(0 0 {tstart} 0 {tstart+10n} {vdd} {tstart+2u} {vdd} {tstart+2.01u} 0
+ {tabort+1u} 0 {tabort+1.01u} {vdd} {tabort+3u} {vdd} {tabort+3.01u} 0)
vmode mode_s 0 {mode*vdd}
ren en_s en 1k
rrst rst_s rst_n 1k
rstart start_s start 1k
rmode mode_s mode 1k
rtest test_en 0 10k
rtswap test_swap 0 10k

* trim codes at mid-scale, 1000b
rt13 trim1_3 vdda 10k
rt12 trim1_2 0 10k
rt11 trim1_1 0 10k
rt10 trim1_0 0 10k
rt23 trim2_3 vdda 10k
rt22 trim2_2 0 10k
rt21 trim2_1 0 10k
rt20 trim2_0 0 10k

xip vdda vddd 0 cx en rst_n start mode test_en test_swap
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 m6 m5 m4 m3 m2 m1 m0 swapped done err tp1 tp2 grucap_ip
xsensor cx vdda 0 sensor cx={cx}
ctp1 tp1 0 5p
ctp2 tp2 0 5p

* supply for the control script
.csparam vdd={vdd}
.csparam starts={starts}

* the run stops 1 us after DONE; the result is read at the DONE edge
rdone done done_late 10k
cdone done_late 0 100p
bn nval 0 v=v(n9)*512+v(n8)*256+v(n7)*128+v(n6)*64+v(n5)*32+v(n4)*16+v(n3)*8+v(n2)*4+v(n1)*2+v(n0)
bm mval 0 v=v(m6)*64+v(m5)*32+v(m4)*16+v(m3)*8+v(m2)*4+v(m1)*2+v(m0)

.control
set num_threads=1
save v(nval) v(mval) v(swapped) v(done) v(err) i(vdda) v(start)
save v(done_late) v(xip.xmacro.xcore.t1) v(xip.xmacro.xcore.t2) v(xip.osc1) v(xip.osc2)
stop when v(done_late) > 0.95
tran 20n 6m 0 200n uic
wrdata {trips} v(xip.xmacro.xcore.t1) v(xip.osc1) v(xip.xmacro.xcore.t2) v(xip.osc2)
* a conversion starts as START falls
meas tran tdone when v(done)=0.5 rise=1
* the second fall of START after an abort, else the first
if starts > 1.5
  meas tran tbegin when v(start)=0.4 fall=2
else
  meas tran tbegin when v(start)=0.4 fall=1
end
meas tran n find v(nval) at=$&tdone
meas tran m find v(mval) at=$&tdone
meas tran swapped find v(swapped) at=$&tdone
meas tran err find v(err) at=$&tdone
let tconv_us = (tdone - tbegin) * 1e6
echo "tconv_us = $&tconv_us"
meas tran iavg avg i(vdda) from=$&tbegin to=$&tdone
let pa_uw = -iavg * vdd * 1e6
echo "pa_uw = $&pa_uw"
.endc
