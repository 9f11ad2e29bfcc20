grucap_osc block bench: one oscillator with its trim leg at code 8, periods at 2.0 and 7.0 pF, C0 and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/grucap_bias.spice
.include ../build/netlist/grucap_osc.spice
.include ../build/netlist/grucap_trim.spice

.param vdd=1.2
.param ten=20u
.csparam ten={ten}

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
xosc vdd_o 0 pb nb en t out grucap_osc
xtrim vdd_o 0 pb en vdd_o 0 0 0 t grucap_trim
cout out 0 10f

* load: 3k stands for the switch, then either the 2.0 pF reference or 0.2 pF pad, 1k and 6.8 pF
rsw t pad 3k
cpad pad 0 2p
rsens pad sens 1k
cx sens 0 1a

* charge current and trim step with T held at 0.1 V
* The held copy is read in the transient, because its pulse timer has no DC state.
xoscm vdd_m 0 pb nb vdd_m tm outm grucap_osc
xtrimm vdd_m 0 pb vdd_m vdd_m 0 0 0 tm grucap_trim
vtm tm 0 0.1
xtrim8 vdd_m 0 pb vdd_m vdd_m 0 0 0 t8 grucap_trim
vt8 t8 0 0.1
xtrim9 vdd_m 0 pb vdd_m vdd_m 0 0 vdd_m t9 grucap_trim
vt9 t9 0 0.1

* The tight absolute tolerances keep ngspice from stalling on the nA nodes.
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17

.control
set num_threads=1

save out vosc#branch vbias#branch vtm#branch vt8#branch vt9#branch
tran 5n 125u 0 200n
meas tran itm avg vtm#branch from=10u to=19u
meas tran it8 avg vt8#branch from=10u to=19u
meas tran it9 avg vt9#branch from=10u to=19u
meas tran ibias avg vbias#branch from=10u to=19u
meas tran r1 when v(out)=0.6 rise=1
meas tran r2 when v(out)=0.6 rise=2
meas tran r4 when v(out)=0.6 rise=4
meas tran f2 when v(out)=0.6 fall=2
meas tran iosc avg vosc#branch from=r2 to=r4
let icharge_na = itm * 1e9
let trim_lsb_pct = (it9 - it8) / itm * 100
let ibias_ua = -ibias * 1e6
let period_2p_us = (r4 - r2) / 2 * 1e6
let first_2p_us = (r1 - ten) * 1e6
let pulse_us = (f2 - r2) * 1e6
let iosc_ua = -iosc * 1e6
echo "icharge_na = $&icharge_na"
echo "trim_lsb_pct = $&trim_lsb_pct"
echo "ibias_ua = $&ibias_ua"
echo "period_2p_us = $&period_2p_us"
echo "first_2p_us = $&first_2p_us"
echo "pulse_us = $&pulse_us"
echo "iosc_ua = $&iosc_ua"
set period_2p = $&period_2p_us

alter cpad 0.2p
alter cx 6.8p
save out
tran 5n 320u 0 200n
meas tran q2 when v(out)=0.6 rise=2
meas tran q4 when v(out)=0.6 rise=4
let period_7p_us = (q4 - q2) / 2 * 1e6
echo "period_7p_us = $&period_7p_us"

* T = (C + C0) VT / I + td, from the two loads
let period_2p_us = $period_2p
let slope = (period_7p_us - period_2p_us) / 5
let c0_ff = (period_2p_us / slope - 2) * 1000
echo "c0_ff = $&c0_ff"
.endc

.end
