grucap sensor pad: the dpantenna stand-ins against the kit's ESD diodes, capacitance from 0 V to the supply
* the stand-in pair of the sensor model
vb pb 0 dc 0.4 ac 1
xantp pb vdd dpantenna l=6u w=6u
xantn 0 pb dpantenna l=6.25u w=6.25u
cwire pb 0 1f

* the ESD pair it stands for
va pa 0 dc 0.4 ac 1
xesdp vdd pa 0 diodevdd_2kv
xesdn vdd pa 0 diodevss_2kv
cwirea pa 0 1f

vdd vdd 0 {vdd}
.csparam supply={vdd}

.control
set num_threads=1
* bias steps of a sixth of the supply; step 2 is the pad's nominal 0.4 V at 1.2 V
set worst = 0
foreach k 0 1 2 3 4 5 6
  let bias = supply * $k / 6
  alter va dc = $&bias
  alter vb dc = $&bias
  ac lin 1 1e6 1e6
  let cesd = imag(-i(va)) / (2 * pi * 1e6) - 1f
  let cant = imag(-i(vb)) / (2 * pi * 1e6) - 1f
  let diff = abs(cant / cesd - 1) * 100
  if diff gt $worst
    set worst = $&diff
  end
  if $k eq 2
    set cpad_esd_ff = $&cesd
    set cpad_ff = $&cant
  end
end
let cpad_esd_ff = $cpad_esd_ff * 1e15
let cpad_ff = $cpad_ff * 1e15
echo "pad_c_esd_ff = $&cpad_esd_ff"
echo "pad_c_ff = $&cpad_ff"
echo "pad_c_diff_pct = $worst"
.endc
.end
