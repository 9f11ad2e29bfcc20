grucap_osc trip check: Cx = 1.0 pF behind the pad, every reset against the static trip level, at 200 ns and 50 ns step limits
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

ven en_s 0 pwl(0 0 10u 0 10.002u {vdd})
ren en_s en 100
xosc vdd 0 pb nb en cm t out grucap_osc
xtrim vdd 0 pb en vdd 0 0 0 cm grucap_trim
cout out 0 10f

* swap matrix (T1 to CX), pad, sensor series and Cx
xswap vdd 0 0 t t2 pad cref grucap_swap
rt2 t2 0 1meg
cref cref 0 2p
cpad pad 0 0.2p
rsens pad sens 1k
cx sens 0 1p

* static trip level from a swept copy
xoscd vdd 0 pb nb vdd cmd td outd grucap_osc
vtd td 0 0

.control
set num_threads=1
let half = vdd / 2
set half = $&half
dc vtd 0.2 0.8 0.5m
meas dc vtrip when v(xoscd.tx)=$half rise=1
set vtrip = $&vtrip
echo "vtrip_v = $vtrip"

* T must sit at the static trip level whenever the detector output TX rises. A failed measure
* keeps its old value, so every edge time must also be later than the one before. The run holds
* 16 periods of 9.5 us, the longest of the crossings (ss_hi).
foreach limit 200n 50n
  save t xosc.tx
  tran 5n 180u 0 $limit
  let edges = 0
  let worst = 0
  let previous = 0
  let first = 0
  let k = 1
  repeat 16
    meas tran edge when v(xosc.tx)=$half rise=$&k
    if edge > previous
      meas tran peak find v(t) at=$&edge
      let deviation = abs(peak / $vtrip - 1) * 100
      if deviation > worst
        let worst = deviation
      end
      if edges eq 0
        let first = edge
      end
      let edges = edges + 1
      let previous = edge
    end
    let k = k + 1
  end
  let period_us = (previous - first) / (edges - 1) * 1e6
  echo "edges_$limit = $&edges"
  echo "period_us_$limit = $&period_us"
  echo "trip_dev_pct_$limit = $&worst"
  destroy all
end
.endc

.end
