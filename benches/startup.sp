grucap_bias start-up from a supply ramp and from EN toggling, with one oscillator and trim leg on PB
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/grucap_bias.spice
.include ../build/netlist/grucap_osc.spice
.include ../build/netlist/grucap_trim.spice

.param vdd=1.2
.param ramp=1e-5
.param ten=5u
.csparam vdd={vdd}
.csparam ramp={ramp}
.csparam ten={ten}

* reference copy, started near the working state, with the same loads as the timed copies
vref vdd_r 0 {vdd}
xbr vdd_r 0 vdd_r pb_r nb_r grucap_bias
xor vdd_r 0 pb_r nb_r 0 cm_r t_r out_r grucap_osc
xtr vdd_r 0 pb_r 0 vdd_r 0 0 0 cm_r grucap_trim
xpr ipr_r pb_r vdd_r vdd_r sg13_lv_pmos w=24u l=10u ng=24 m=1
vpr_r ipr_r 0 0
.ic v(pb_r)={vdd-0.3} v(nb_r)=0.15

* supply ramp from 0 V, EN tied to VDDA
vsup vsup_s 0 pwl(0 0 {ramp} {vdd})
rsup vsup_s vdd_a 10
cdec vdd_a 0 100p
ren vdd_a en_a 10k
xba vdd_a 0 en_a pb_a nb_a grucap_bias
xoa vdd_a 0 pb_a nb_a 0 cm_a t_a out_a grucap_osc
xta vdd_a 0 pb_a 0 vdd_a 0 0 0 cm_a grucap_trim
xpa ipr_a pb_a vdd_a vdd_a sg13_lv_pmos w=24u l=10u ng=24 m=1
vpr_a ipr_a 0 0

* settled supply, EN high, low and high again
vsupe vdd_e 0 {vdd}
ven en_s 0 pwl(0 0 {ten} 0 {ten+2n} {vdd} {ten+30u} {vdd} {ten+30u+2n} 0 {ten+35u} 0 {ten+35u+2n} {vdd})
ren2 en_s en_e 100
xbe vdd_e 0 en_e pb_e nb_e grucap_bias
xoe vdd_e 0 pb_e nb_e 0 cm_e t_e out_e grucap_osc
xte vdd_e 0 pb_e 0 vdd_e 0 0 0 cm_e grucap_trim
xpe ipr_e pb_e vdd_e vdd_e sg13_lv_pmos w=24u l=10u ng=24 m=1
vpr_e ipr_e 0 0

.options method=gear reltol=1e-4

.control
set num_threads=1

* The copy that is not being timed sits at 0 V supply, so it costs little.
save vdd_a vpr_a#branch vpr_r#branch
alter vsupe 0
let tstop = ramp + 160u
* a 200 ns step limit; without one ngspice would take the 10 ns print step as its limit
tran 10n $&tstop 0 200n uic

* reference: the last 50 us of the reference copy, which must be flat to 0.1 %
let tflat = tstop - 50u
meas tran iref avg vpr_r#branch from=$&tflat to=$&tstop
meas tran iref_max max vpr_r#branch from=$&tflat to=$&tstop
meas tran iref_min min vpr_r#branch from=$&tflat to=$&tstop
let iref_na = iref * 1e9
let iref_drift_pct = 100 * (iref_max - iref_min) / iref
echo "iref_na = $&iref_na"
echo "iref_drift_pct = $&iref_drift_pct"
* A reference copy that falls to leakage from near the working state shows a bias with no
* working state: it never starts, which the start-up time below reports as the whole run.
* A copy that still carries current but drifts leaves the time undefined, which is an error.
let ref_dead = iref_na lt 10
let ref_bad = (iref_drift_pct ge 0.1) and (ref_dead eq 0)
if ref_dead
  echo "note: the reference copy fell to leakage, so the bias holds no working current"
end
if ref_bad
  echo "Error: the reference copy is not settled, so no start-up time is given"
end

* settling: where |I/Iref - 1| last falls through 2 %, interpolated between the last sample
* outside the band and the first one inside, as the steps here are up to 200 ns long
let dev_a = abs(vpr_a#branch / iref - 1)
let bad_a = dev_a gt 0.02
let last_a = length(time) - 1
let end_bad_a = bad_a[last_a]
let tin_a = 0
let crossed_a = (vecmax(bad_a) gt 0) and (end_bad_a eq 0)
if crossed_a
  let last_out_a = vecmax(vector(length(time)) * bad_a)
  let first_in_a = last_out_a + 1
  let t0 = time[last_out_a]
  let t1 = time[first_in_a]
  let d0 = dev_a[last_out_a]
  let d1 = dev_a[first_in_a]
  let tin_a = t0 + (t1 - t0) * (d0 - 0.02) / (d0 - d1)
end
let v90 = 0.9 * vdd
meas tran t90 when v(vdd_a)=$&v90 rise=1

save vpr_e#branch
alter vsupe $&vdd
alter @vsup[pwl] = [ 0 0 1 0 ]
tran 10n 100u 0 200n uic

* the same for the EN copy
let dev_e = abs(vpr_e#branch / tran1.iref - 1)
let bad_e = dev_e gt 0.02
let last_e = length(time) - 1
let tin_e = 0
let crossed_e = (vecmax(bad_e) gt 0) and (bad_e[last_e] eq 0)
if crossed_e
  let last_out_e = vecmax(vector(length(time)) * bad_e)
  let first_in_e = last_out_e + 1
  let t0 = time[last_out_e]
  let t1 = time[first_in_e]
  let d0 = dev_e[last_out_e]
  let d1 = dev_e[first_in_e]
  let tin_e = t0 + (t1 - t0) * (d0 - 0.02) / (d0 - d1)
end

* start-up times, counted from VDDA at 90 % or from the last EN edge
let ten_last = ten + 35u
let ts_a = tran1.tin_a - tran1.t90
let ts_e = tin_e - ten_last
if ts_a lt 0
  let ts_a = 0
end
if ts_e lt 0
  let ts_e = 0
end

* a bias left at leakage never enters the band, so its time is the whole run
if tran1.end_bad_a gt 0
  let ts_a = 1
end
if bad_e[last_e] gt 0
  let ts_e = 1
end
if tran1.ref_dead
  let ts_a = 1
  let ts_e = 1
end
let tstart_ramp_us = ts_a * 1e6
let tstart_en_us = ts_e * 1e6
let tstart_us = tstart_ramp_us
if tstart_en_us gt tstart_us
  let tstart_us = tstart_en_us
end
echo "tstart_ramp_us = $&tstart_ramp_us"
echo "tstart_en_us = $&tstart_en_us"
echo "tstart_us = $&tstart_us"
.endc

.end
