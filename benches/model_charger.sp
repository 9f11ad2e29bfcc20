* grucap_osc's charger on its own bias with T held below the trip level: charger noise, own and
* shared with the other charger

vdda vdda 0 {vdd}
.csparam vdd={vdd}

* charger copy with its trim leg at code 8, and a CCVS that gives 1 V per uA of charge current
* for .noise
xbiasc vdda 0 vdda pbc nbc grucap_bias
xoscc vdda 0 pbc nbc vdda cmc tc outc grucap_osc
xtrimc vdda 0 pbc vdda vdda 0 0 0 cmc grucap_trim
vhold tc 0 dc {vhold} ac 1
hcur cur 0 vhold 1e6

* a second charger on the same bias, as the two oscillators share it: the noise of the
* difference of the two currents holds each charger's own noise twice and none of the bias's
xoscc2 vdda 0 pbc nbc vdda cmc2 tc2 outc2 grucap_osc
xtrimc2 vdda 0 pbc vdda vdda 0 0 0 cmc2 grucap_trim
vhold2 tc2 0 dc {vhold}
hcur2 cur2 0 vhold2 1e6

.option sparse
.control
set num_threads=1
op
let i_op_na = i(vhold) * 1e9
echo "i_op_na = $&i_op_na"

* the operating point must be the running bias, which a transient from it keeps
tran 20n 20u 0 200n
meas tran iheld avg i(vhold) from=10u to=20u
let i_held_na = iheld * 1e9
echo "i_held_na = $&i_held_na"
meas tran iheld2 avg i(vhold2) from=10u to=20u
let i_held2_na = iheld2 * 1e9
echo "i_held2_na = $&i_held2_na"

noise v(cur) vhold dec 20 10 1e7
setplot noise1
wrdata {charger} onoise_spectrum
noise v(cur, cur2) vhold dec 20 10 1e7
setplot noise3
wrdata {charger_diff} onoise_spectrum
.endc
