grucap_osc block bench: one oscillator with its trim leg at code 8 and the swap matrix, periods at 2.0 and 7.0 pF, C0 and its parts
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/grucap_bias.spice
.include ../build/netlist/grucap_osc.spice
.include ../build/netlist/grucap_trim.spice
.include ../build/netlist/grucap_swap.spice

.param vdd=1.2
.param ten=10u
.csparam ten={ten}
.csparam vdd={vdd}

* supplies, split so that the oscillator current can be read alone
vbias vbias_s 0 {vdd}
rbias vbias_s vdd_b 10
cbias vdd_b 0 1n
vosc vosc_s 0 {vdd}
rosc vosc_s vdd_o 10
cosc vdd_o 0 1n
vmeas vmeas_s 0 {vdd}
rmeas vmeas_s vdd_m 10
cmeas vdd_m 0 1n

xbias vdd_b 0 vdd_b pb nb grucap_bias

* oscillator under test, released at ten
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren en_s en 100
xosc vdd_o 0 pb nb en cm t out grucap_osc
xtrim vdd_o 0 pb en vdd_o 0 0 0 cm grucap_trim
cout out 0 10f

* load through the swap matrix (T1 to CX): either 2.0 pF at the pad or 0.2 pF of pad, 1k and 6.8 pF
xswap vdd_o 0 0 t t2 pad cref grucap_swap
rt2 t2 0 1meg
cref cref 0 2p
cpad pad 0 2p
rsens pad sens 1k
cx sens 0 1a

* charge current and trim step with T held at 0.2 V, below every trip level
xoscm vdd_m 0 pb nb vdd_m cmm tm outm grucap_osc
xtrimm vdd_m 0 pb vdd_m vdd_m 0 0 0 cmm grucap_trim
vtm tm 0 0.2
xtrim8 vdd_m 0 pb vdd_m vdd_m 0 0 0 t8 grucap_trim
vt8 t8 0 0.2
xtrim9 vdd_m 0 pb vdd_m vdd_m 0 0 vdd_m t9 grucap_trim
vt9 t9 0 0.2

* static trip level: a copy with T swept slowly
xoscd vdd_m 0 pb nb vdd_m cmd td outd grucap_osc
vtd td 0 0

.control
set num_threads=1

* trip level from the swept copy
let half = vdd / 2
set half = $&half
dc vtd 0.2 0.8 0.5m
meas dc vtrip when v(xoscd.tx)=$half rise=1
let vtrip_v = vtrip
echo "vtrip_v = $&vtrip_v"
let vtrip_ratio = vtrip / vdd
echo "vtrip_ratio = $&vtrip_ratio"
set vtrip = $&vtrip_v

* reference load
save out t pad xosc.rst vosc#branch vbias#branch vtm#branch vt8#branch vt9#branch
tran 5n 130u 0 50n
let vtrip_v = $vtrip
meas tran itm avg vtm#branch from=5u to=9u
meas tran it8 avg vt8#branch from=5u to=9u
meas tran it9 avg vt9#branch from=5u to=9u
meas tran ibias avg vbias#branch from=5u to=9u
meas tran r2 when v(out)=$half rise=2
meas tran r6 when v(out)=$half rise=6
meas tran f2 when v(out)=$half fall=2
* the detector's kickback can take T back below the level once it has crossed, so each
* crossing is the first one after the pulse before
meas tran f1 when v(out)=$half fall=1
meas tran x2 when v(t)=$&vtrip_v rise=1 td=$&f1
meas tran s2 when v(xosc.rst)=$half rise=2
meas tran rest2 find v(pad) at=f2
meas tran iosc avg vosc#branch from=r2 to=r6
let icharge_na = itm * 1e9
let trim_lsb_pct = (it9 - it8) / itm * 100
let ibias_ua = -ibias * 1e6
let period_2p_us = (r6 - r2) / 4 * 1e6
let pulse_us = (f2 - r2) * 1e6
let tdet_2p_ns = (s2 - x2) * 1e9
let tdet_pct = tdet_2p_ns * 1e-3 / period_2p_us * 100
let rest_2p_mv = rest2 * 1e3
let iosc_ua = -iosc * 1e6
echo "icharge_na = $&icharge_na"
echo "trim_lsb_pct = $&trim_lsb_pct"
echo "ibias_ua = $&ibias_ua"
echo "period_2p_us = $&period_2p_us"
echo "pulse_us = $&pulse_us"
echo "tdet_2p_ns = $&tdet_2p_ns"
echo "tdet_pct = $&tdet_pct"
echo "rest_2p_mv = $&rest_2p_mv"
echo "iosc_ua = $&iosc_ua"
set keep_period = $&period_2p_us
set keep_pulse = $&pulse_us
set keep_tdet = $&tdet_2p_ns
set keep_icharge = $&icharge_na

* sensor load: the 6.8 pF must be empty (under 1 mV) when the pulse ends
alter cpad 0.2p
alter cx 6.8p
save out t sens xosc.rst
tran 5n 300u 0 50n
let vtrip_v = $vtrip
meas tran q2 when v(out)=$half rise=2
meas tran q4 when v(out)=$half rise=4
meas tran g2 when v(out)=$half fall=2
meas tran g1 when v(out)=$half fall=1
meas tran y2 when v(t)=$&vtrip_v rise=1 td=$&g1
meas tran z2 when v(xosc.rst)=$half rise=2
meas tran rest7 find v(sens) at=g2
let period_7p_us = (q4 - q2) / 2 * 1e6
let tdet_7p_ns = (z2 - y2) * 1e9
let rest_7p_mv = rest7 * 1e3
echo "period_7p_us = $&period_7p_us"
echo "tdet_7p_ns = $&tdet_7p_ns"
echo "rest_7p_mv = $&rest_7p_mv"

* C0 from the two loads, and its parts: pulse, detector delay at 2 pF, the rest on wires and junctions
let period_2p_us = $keep_period
let pulse_us = $keep_pulse
let tdet_2p_ns = $keep_tdet
let icharge_na = $keep_icharge
let slope = (period_7p_us - period_2p_us) / 5
let c0_ff = (period_2p_us / slope - 2) * 1000
let c0_pulse_ff = icharge_na * pulse_us / vtrip_v
let c0_det_ff = icharge_na * tdet_2p_ns * 1e-3 / vtrip_v
let c0_wire_ff = c0_ff - c0_pulse_ff - c0_det_ff
echo "c0_ff = $&c0_ff"
echo "c0_pulse_ff = $&c0_pulse_ff"
echo "c0_det_ff = $&c0_det_ff"
echo "c0_wire_ff = $&c0_wire_ff"
.endc

.end
