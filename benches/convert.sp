grucap convert: four fast-mode conversions on transistors, logic in d_cosim
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../spice/grucap.spice
.include grucap_ip.spice
.include sensor.spice

.param vdd=1.2 cx=1.0p tstart=20u tabort=45u

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* pins, each through a source resistance with real edges
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
* Every conversion follows one that RST_N ended, with START at the least gap of 1 us after RST_N fell.
vrst rst_s 0 pwl(0 0 5u 0 5.01u {vdd} {tabort} {vdd} {tabort+10n} 0 {tabort+0.5u} 0 {tabort+0.51u} {vdd})
vstart start_s 0 pwl(0 0 {tstart} 0 {tstart+10n} {vdd} {tstart+2u} {vdd} {tstart+2.01u} 0
+ {tabort+1u} 0 {tabort+1.01u} {vdd} {tabort+3u} {vdd} {tabort+3.01u} 0)
ren en_s en 1k
rrst rst_s rst_n 1k
rstart start_s start 1k
rmode mode 0 10k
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

* result read-out
bn nval 0 v=v(n9)*512+v(n8)*256+v(n7)*128+v(n6)*64+v(n5)*32+v(n4)*16+v(n3)*8+v(n2)*4+v(n1)*2+v(n0)
bm mval 0 v=v(m6)*64+v(m5)*32+v(m4)*16+v(m3)*8+v(m2)*4+v(m1)*2+v(m0)

.control
set num_threads=1
save v(nval) v(mval) v(swapped) v(done) v(err) i(vdda) v(start) v(en)

foreach run 1 2 3 4
  if $run = 1
    alterparam cx=1.0p
  end
  if $run = 2
    alterparam cx=2.2p
  end
  if $run = 3
    alterparam cx=4.7p
  end
  if $run = 4
    alterparam cx=6.8p
  end
  reset
  stop when v(done) > 0.9
  tran 20n 1.9m 0 200n uic
  meas tran tdone when v(done)=0.5 rise=1
  meas tran tbegin when v(start)=0.4 rise=2
  meas tran ioff avg i(vdda) from=0.2u to=0.9u
  meas tran ion avg i(vdda) from=12u to=19.5u
  meas tran nread find v(nval) when v(done)=0.5 rise=1
  meas tran mread find v(mval) when v(done)=0.5 rise=1
  meas tran swread find v(swapped) when v(done)=0.5 rise=1
  meas tran erread find v(err) when v(done)=0.5 rise=1
  meas tran iavg avg i(vdda) from=tbegin to=tdone
  echo "conversion_$run = 1"
  echo "n_$run = $&nread"
  echo "m_$run = $&mread"
  echo "swapped_$run = $&swread"
  echo "err_$run = $&erread"
  let tconv = (tdone - tbegin) * 1e6
  echo "tconv_us_$run = $&tconv"
  let pa = -iavg * vdd * 1e6
  echo "pa_uw_$run = $&pa"
  let idle = -ion * 1e9
  echo "idle_en_na_$run = $&idle"
  let idle = -ioff * 1e9
  echo "idle_off_na_$run = $&idle"
  destroy all
end
.endc
.end
