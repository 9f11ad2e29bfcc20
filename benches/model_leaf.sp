* grucap_osc on its own bias: static trip level and detector noise next to it

vdda vdda 0 {vdd}
.csparam vdd={vdd}

* detector copy: T held by a source, which the reset cannot move
xbiasd vdda 0 vdda pbd nbd grucap_bias
xoscd vdda 0 pbd nbd vdda cmd td outd grucap_osc
vtd td 0 dc 0 ac 1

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
op
let tx_op_v = v(xoscd.tx)
echo "tx_op_v = $&tx_op_v"

noise v(xoscd.tx) vtd dec 20 10 1e9
setplot noise1
wrdata {detector} inoise_spectrum onoise_spectrum
.endc
