grucap_osc coupling: two oscillators on one bias, 2.0 pF and 1.4 pF, cycle periods of the first with the second running and stopped
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/grucap_bias.spice
.include ../build/netlist/grucap_osc.spice
.include ../build/netlist/grucap_trim.spice
.include ../build/netlist/grucap_swap.spice

.param vdd=1.2
.csparam vdd={vdd}

vdd vdd 0 {vdd}
xbias vdd 0 vdd pb nb grucap_bias

* first oscillator on the reference load
ven1 en1_s 0 pwl(0 0 10u 0 10.002u {vdd})
ren1 en1_s en1 100
xosc1 vdd 0 pb nb en1 cm1 t1 out1 grucap_osc
xtrim1 vdd 0 pb en1 vdd 0 0 0 cm1 grucap_trim
cout1 out1 0 10f

* second oscillator, started at 11 us so that its resets slide along the first one's cycle
ven2 en2_s 0 pwl(0 0 11u 0 11.002u {vdd})
ren2 en2_s en2 100
xosc2 vdd 0 pb nb en2 cm2 t2 out2 grucap_osc
xtrim2 vdd 0 pb en2 vdd 0 0 0 cm2 grucap_trim
cout2 out2 0 10f

* both loads through one swap matrix, as in the core
xswap vdd 0 0 t1 t2 pad1 pad2 grucap_swap
cpad1 pad1 0 2p
cpad2 pad2 0 1.4p

.control
set num_threads=1
let half = vdd / 2
set half = $&half

* periods of the first oscillator, cycles 3 to 14, without the second one
alter @ven2[pwl] = [ 0 0 1 0 ]
save out1 out2
tran 5n 170u 0 20n
let periods = vector(12)
let k = 0
repeat 12
  let first = k + 3
  let next = k + 4
  meas tran a when v(out1)=$half rise=$&first
  meas tran b when v(out1)=$half rise=$&next
  let periods[k] = b - a
  let k = k + 1
end
let alone = mean(periods)
let spread_alone_pct = (vecmax(periods) - vecmin(periods)) / alone * 100
let period_alone_us = alone * 1e6
echo "period_alone_us = $&period_alone_us"
echo "spread_alone_pct = $&spread_alone_pct"
set alone = $&alone

* the same with the second oscillator running
alter @ven2[pwl] = [ 0 0 11u 0 11.002u $&vdd ]
save out1 out2
tran 5n 170u 0 20n
let periods = vector(12)
let k = 0
repeat 12
  let first = k + 3
  let next = k + 4
  meas tran a when v(out1)=$half rise=$&first
  meas tran b when v(out1)=$half rise=$&next
  let periods[k] = b - a
  let k = k + 1
end
meas tran c4 when v(out2)=$half rise=4
meas tran c10 when v(out2)=$half rise=10
let period_second_us = (c10 - c4) / 6 * 1e6
let period_running_us = mean(periods) * 1e6
let coupling_pct = vecmax(abs(periods / $alone - 1)) * 100
echo "period_second_us = $&period_second_us"
echo "period_running_us = $&period_running_us"
echo "coupling_pct = $&coupling_pct"
.endc

.end
