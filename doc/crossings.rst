Crossings of the ranges
=======================

The three sign-off corners hold process, supply and temperature together: slow is ss at 0.9 V
and 0 C, fast is ff at 1.32 V and 70 C. The crossings below take the combinations that they
leave out, and each block's shortest bench runs there once. They come from `make crossings`
(benches/crossings.toml, schematic of the leaves with their estimated wire loads), outside CI.

============  =======  ========  =====  ====  ====  =====
Crossing      Process  VDDA (V)  Temp   Res   Cap   Why
============  =======  ========  =====  ====  ====  =====
ss_hi         ss       1.32      0 C    wcs   wcs   longest period
ff_lo         ff       0.9       70 C   bcs   bcs   fast and hot at low supply
ss_bcs        ss       0.9       0 C    bcs   bcs   passives against transistors
ff_wcs        ff       1.32      70 C   wcs   wcs   passives against transistors
sf            sf       0.9       0 C    wcs   wcs   swap matrix, skewed MOS
fs            fs       0.9       0 C    wcs   wcs   swap matrix, skewed MOS
============  =======  ========  =====  ====  ====  =====

Oscillator
----------

osc_block loads one oscillator with 2.0 pF at the pad and then with 0.2 pF of pad, 1 kOhm and
6.8 pF. C0 and its parts follow from the two periods.

==========  ==========  =======  =========  ============  ============  =========  ========
Crossing    6.8 pF (us) C0 (fF)  Pulse      Detector      Wires and     Rest at    Trim LSB
                                 (fF)       (fF)          junctions     6.8 pF     (%)
                                                          (fF)          (mV)
==========  ==========  =======  =========  ============  ============  =========  ========
ss_hi       51.81       96.9     26.1       14.1          56.7          0.003      0.437
ff_lo       14.43       135.5    35.3       32.9          67.3          1.59       0.420
ss_bcs      23.00       112.1    30.6       25.8          55.7          0.40       0.441
ff_wcs      31.53       109.2    33.7       15.8          59.7          0.010      0.410
sf          37.59       110.2    30.7       26.7          52.9          0.009      0.432
fs          37.49       122.4    43.9       22.4          56.1          0.002      0.438
==========  ==========  =======  =========  ============  ============  =========  ========

These runs are of the oscillator with its 58 fF timer cap and a sink of six diodes; with the
15 fF cap of the first layout the figures were within 2 fF of these, except the pulse at fs
(39.5 fF then). The longest period, 51.8 us at ss_hi, stays inside the 70 us budget. Two
figures miss what the oscillator aims at, and both stand in the pending list. At ff_lo the
detector delay is 66 ns, 1.5% of the 2 pF period, and the 6.8 pF sensor keeps 1.59 mV at the
end of the pulse (on the extracted core, whose pulse logic is slower, it keeps 0.22 mV at
fast and 0.9 V). C0 is 135.5 fF there, which is the case that leaves the ratio gain spread
above 1%.

osc_trip fired 16 edges at the trip level at ss_hi (0.86% from the static level), ff_lo
(2.0%), ss_bcs (1.6%) and sf (1.4%). At ff_wcs and fs it reports 82 to 85%. The waveform
shows why: TX rises at the trip, and rises a second time 2 to 3 ns later, while the reset
holds T near 0.1 V and CD is already full. OUT and RST show exactly one edge per period, so
the oscillator output is clean, and it is the check on TX that counts the ring. The whole-IP
benches check OUT against T (see the trip check in benches/simulate.py), and their edges all
came at the trip level. With the larger timer cap TX no longer rings at ss_hi, where the
bench then held fewer than its 16 periods in 130 us; it now runs 180 us.

Bias
----

=========  =========  =================  ===============
Crossing   Iref (nA)  From the ramp (us) From EN (us)
=========  =========  =================  ===============
ss_hi      64.99      10.3               11.1
ff_lo      161.57     8.1                8.2
ss_bcs     99.04      10.4               9.2
ff_wcs     109.52     7.2                8.4
sf         60.97      12.4               12.2
fs         60.94      13.1               12.0
=========  =========  =================  ===============

The bias starts within 13.1 us everywhere, against the 100 us of bias_startup.

Swap matrix
-----------

===========  ======================  ==================
Crossing     Largest Ron (kOhm)      Ron at 0 V (kOhm)
===========  ======================  ==================
ss_hi        2.87                    0.29
ff_lo        4.17                    0.53
ss_bcs       252.9                   0.64
ff_wcs       0.86                    0.32
sf           32.5                    0.60
fs           31.5                    0.52
===========  ======================  ==================

At 0.9 V and 0 C with slow NMOS the transmission gates have a weak zone at mid-rail
(252.9 kOhm at ss_bcs). The oscillator node stays below the trip level, 0.38 V there, where
the NMOS still conducts, and the 6.8 pF sensor rests at 0.36 mV at the end of the pulse at
ss_bcs. The weak zone is in the pending list as swap_ron_slow.
