grucap standby current: the analog macro on the sensor model, EN high with no conversion, then EN low
.include ../spice/grucap.spice
.include sensor.spice

.param vdd=1.2
.param toff=100u
.param tstop=1.1m
.csparam toff={toff}
.csparam tstop={tstop}

* supplies; vmeas reads the macro's VDDA alone, without the sensor's pad diodes
vdda vdda 0 pwl(0 0 1u {vdd})
vmeas vdda vdda_ip 0
vddd vddd 0 pwl(0 0 1u {vdd})

* EN high at 2 us, low at toff; the oscillator enables and SWAP stay low as between conversions
ven en_s 0 pwl(0 0 2u 0 2.01u {vdd} {toff} {vdd} {toff+10n} 0)
ren en_s en 1k
xbe1 osc1_en 0 vddd 0 sg13g2_buf_1
xbe2 osc2_en 0 vddd 0 sg13g2_buf_1
xbsw swap 0 vddd 0 sg13g2_buf_1
rtest test_en 0 10k

* trim codes at mid-scale, 1000b
rt3 code_3 vdda 10k
rt0 code_0 0 10k

xmacro vdda_ip 0 en test_en osc1_en osc2_en swap code_3 code_0 code_0 code_0 code_3 code_0 code_0 code_0
+ cx osc1 osc2 tp1 tp2 grucap
xsensor cx vdda 0 sensor cx=4.7p
ctp1 tp1 0 5p
ctp2 tp2 0 5p

* the logic's input cells as loads
xl1 l1 osc1 vddd 0 sg13g2_buf_1
xl2 l2 osc2 vddd 0 sg13g2_buf_1

.control
set num_threads=1
save i(vmeas)
tran 10n $&tstop 0 1u uic

* two windows each with EN high and with EN low, the second one last before the edge or the end
let ton1 = toff - 60u
let ton2 = toff - 30u
let toff1 = tstop - 400u
let toff2 = tstop - 200u
meas tran ion1 avg i(vmeas) from=$&ton1 to=$&ton2
meas tran ion2 avg i(vmeas) from=$&ton2 to=$&toff
meas tran ioff1 avg i(vmeas) from=$&toff1 to=$&toff2
meas tran ioff2 avg i(vmeas) from=$&toff2 to=$&tstop
let idle_en_na = ion2 * 1e9
let idle_off_na = ioff2 * 1e9
let idle_en_change_pct = 100 * abs(ion2 / ion1 - 1)
let idle_off_change_pct = 100 * abs(ioff2 / ioff1 - 1)
echo "idle_en_na = $&idle_en_na"
echo "idle_off_na = $&idle_off_na"
echo "idle_en_change_pct = $&idle_en_change_pct"
echo "idle_off_change_pct = $&idle_off_change_pct"

* A current that still moves between its windows is no standby figure, so the run fails.
if (idle_en_change_pct gt 1) or (idle_off_change_pct gt 1)
  echo "Error: the supply current has not settled; its two windows differ by more than 1 %"
end
.endc

.end
