* grucap_osc on its own bias: static trip level, detector noise next to it, charger noise with T held,
* own and shared with the other charger

vdda vdda 0 {vdd}
.csparam vdd={vdd}

* detector copy: T held by a source, which the reset cannot move
xbiasd vdda 0 vdda pbd nbd grucap_bias
xoscd vdda 0 pbd nbd vdda cmd td outd grucap_osc
vtd td 0 dc 0 ac 1

* charger copy with its trim leg at code 8: T held below the trip level, and a CCVS that gives
* 1 V per uA of charge current for .noise
xbiasc vdda 0 vdda pbc nbc grucap_bias
xoscc vdda 0 pbc nbc vdda cmc tc outc grucap_osc
xtrimc vdda 0 pbc vdda vdda 0 0 0 cmc grucap_trim
vhold tc 0 dc 0.2 ac 1
hcur cur 0 vhold 1e6

* a second charger on the same bias, as the two oscillators share it: the noise of the
* difference of the two currents holds each charger's own noise twice and none of the bias's
xoscc2 vdda 0 pbc nbc vdda cmc2 tc2 outc2 grucap_osc
xtrimc2 vdda 0 pbc vdda vdda 0 0 0 cmc2 grucap_trim
vhold2 tc2 0 dc 0.2
hcur2 cur2 0 vhold2 1e6

.option sparse
.control
set num_threads=1
let half = vdd / 2
set half = $&half
dc vtd 0.1 {sweep_top} 0.5m
meas dc vtrip when v(xoscd.tx)=$half rise=1
meas dc vr find v(xoscd.vr) when v(xoscd.tx)=$half rise=1
* At slow the cross-coupled loads make the detector a latch with a few mV of hysteresis and no
* balanced point, so its noise is taken on the low branch just below the trip, where TX is at
* a tenth of VDDA and the pair still has gain.
let tenth = vdd / 10
set tenth = $&tenth
meas dc vnoise when v(xoscd.tx)=$tenth rise=1
let vtrip_v = vtrip
let vr_v = vr
echo "vtrip_v = $&vtrip_v"
echo "vr_v = $&vr_v"
let vnoise_v = vnoise
echo "vnoise_v = $&vnoise_v"

alter vtd dc = $&vnoise_v
let vhold_v = vtrip_v * {hold_share}
alter vhold dc = $&vhold_v
alter vhold2 dc = $&vhold_v
echo "vhold_v = $&vhold_v"
op
let tx_op_v = v(xoscd.tx)
let i_op_na = i(vhold) * 1e9
echo "tx_op_v = $&tx_op_v"
echo "i_op_na = $&i_op_na"

* the operating point must be the running bias, which a transient from it keeps
tran 20n 20u 0 200n
meas tran iheld avg i(vhold) from=10u to=20u
let i_held_na = iheld * 1e9
echo "i_held_na = $&i_held_na"
meas tran iheld2 avg i(vhold2) from=10u to=20u
let i_held2_na = iheld2 * 1e9
echo "i_held2_na = $&i_held2_na"

noise v(xoscd.tx) vtd dec 20 10 1e9
setplot noise1
wrdata {detector} inoise_spectrum onoise_spectrum
noise v(cur) vhold dec 20 10 1e7
setplot noise3
wrdata {charger} onoise_spectrum
noise v(cur, cur2) vhold dec 20 10 1e7
setplot noise5
wrdata {charger_diff} onoise_spectrum
.endc
