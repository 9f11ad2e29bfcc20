grucap_swap on-resistance of the T1-CX path from 0 V to VDDA/2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/netlist/grucap_swap.spice

.param vdd=1.2

vdda vdda 0 {vdd}
vswap swap_s 0 0
rswap swap_s swap 1k

xdut vdda 0 swap t1 t2 cx cref grucap_swap

* node sweep, 1 mV across the path
* The idle terminals sit at the node voltage, so the off switches add no leakage to the current.
vnode node 0 0
rcx node cx 100
vdiff node_hi node 1m
rt1 node_hi t1 100
rt2 node t2 100k
rcref node cref 100k

.dc vnode 0 {vdd/2} 5m

.control
set num_threads=1
run

let ron_kohm = (v(t1) - v(cx)) / i(vdiff) * -1e-3
let ron_max_kohm = vecmax(ron_kohm)
let ron_zero_kohm = ron_kohm[0]
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_zero_kohm = $&ron_zero_kohm"
.endc

.end
