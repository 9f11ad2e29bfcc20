CI longer than its time limit
=============================

With the core drawn in, CI on a clean clone took over two hours on 8 cores, and the project's
CI stopped it at its limit of 7200 s, where the aim is 30 to 40 minutes. The trim bench alone
took over an hour: 30 seeds, two or three runs a seed, each run some 280 us of the whole IP
with each period taken over eight cycles.

Cause
-----

Run time goes with the number of oscillator edges simulated, not with the time span. In the
trim bench's mid-scale run at typical (seed 1, extracted layout), each edge took about 900 of
the 31281 accepted time points: the sub-nanosecond output edge and the end of the reset go in
steps of 2 to 5 ps, while 10 us of ramp take about 50 points at the 200 ns step limit. A
larger step limit then buys nothing (1 us: 31007 points).

- ratio_gain ran every sensor for seven and a half periods at the 70 us budget of the 6.8 pF
  period, and the core bench ran 520 us a load, both set for the slowest corner. At typical
  the 6.8 pF period is about 37 us and the Cref-loaded one 11 us, so most of the simulated
  edges came after the last edge that the figures use.
- trim ran both states in one run, eight cycles each, with the Cx-loaded oscillator running
  beside the Cref-loaded one on a 4.7 pF sensor. Eight cycles were needed because each reset
  of the Cx-loaded oscillator stretches the other's period (see the note on coupling between
  the oscillators).
- gear with chgtol=1e-17 takes about twice the time points of trap with chgtol=1e-16 for the
  same periods (table below).

Fix
---

- A run ends at the edge that its figures need. benches/simulate.py adds edge counters to a
  deck (a four-bit ripple counter of XSPICE flip-flops on each output, held at zero until the
  oscillators are released, and a latch for the count's arrival), and the deck stops on them.
  ratio_gain stops at the seventh OSC1 edge after the release, the core bench when both
  outputs have risen six times, and each trim run at the sixth edge of its test pin. The time
  of the old fixed runs stays as the limit, so a run whose edges don't come still ends.
- trim holds CX at VSS, so the oscillator on CX stays reset and no reset of it stretches the
  Cref-loaded period. Each state is its own run with TEST_SWAP held, the two side by side,
  over four cycles each from the second edge after TEST_EN (a first version of this change
  took the first period in, and the trim timings below come from that version). Both runs
  check that the held oscillator gives no edge. The first run no longer assumes a period,
  which had made the bench right at typ only.
- Every simulation runs with trap and chgtol=1e-16 (abstol=1e-15 and reltol=1e-4 as before).
  A deck on which the trapezoidal rule stalls runs once more with gear (see the note on the
  stalls named in the pad diode).
- The start-up bench had no step limit, so ngspice took its 10 ns print step as the limit
  and a 1 ms supply ramp took about 116 000 points of an idle circuit. It now has the 200 ns
  limit of the other benches. Its time was then the last sample outside the 2% band, so it
  read up to 0.2 us early: 9.28, 15.75 and 6.74 us at typ, slow and fast against 9.47, 15.77
  and 6.83 us before (signoff sim startup, schematic), and a run takes under a minute instead
  of six to eight. The bench now interpolates the crossing between the last sample outside the
  band and the first one inside: 9.43 us at typ with either supply ramp (signoff sim startup at
  typ, schematic). The planted start-up fault still reads 1e6 us at slow.

Results
-------

The trim bench's mid-scale deck at typical, seed 1, extracted layout, 278 us with both states
and the 4.7 pF sensor, each run by hand with the options shown while seven others ran; the
periods are over eight cycles and compared with the first line:

====================================================  ======  =======  ========  ========  ==========
Options (besides xtrtol=7)                            Points  Seconds  T1        T2        T1 - T2
====================================================  ======  =======  ========  ========  ==========
gear, reltol=1e-4, abstol=1e-15, chgtol=1e-17         31281   287      reference reference -1.5455%
gear, reltol=3e-4, abstol=1e-15, chgtol=1e-17         22277   220      +0.007%   -0.035%   -1.5031%
gear, reltol=1e-3, abstol=1e-15, chgtol=1e-17         14051   133      +0.020%   -0.132%   -1.3938%
gear, reltol=1e-4, abstol=1e-15, chgtol=1e-16         23171   230      +0.007%   -0.022%   -1.5160%
trap, reltol=1e-4, abstol=1e-15, chgtol=1e-17         22329   215      -0.005%   +0.011%   -1.5612%
trap, reltol=1e-4, abstol=1e-15, chgtol=1e-16         16726   174      -0.002%   +0.001%   -1.5489%
trap, reltol=2e-4, abstol=1e-15, chgtol=1e-16         13065   143      +0.000%   -0.026%   -1.5194%
gear, reltol=1e-4, ..., CX held at VSS                22966   218      +0.034%   -0.013%   -1.4979%
====================================================  ======  =======  ========  ========  ==========

A looser reltol moves the mismatch by a tenth of the 0.3% limit or more; trap at 1e-4 with
chgtol=1e-16 keeps both periods within 0.003% and takes 0.53 of the points. With CX held the
mismatch moves by 0.05%, the share of the Cx-loaded oscillator's resets over eight cycles.

Benches at typical, `signoff sim`, extracted layout. Before: the old options and fixed runs,
with 13 ngspice at once on 8 cores (trim, the three typ supplies of ratio_gain, convert, startup
and core). After: the new options and stops, with 8 ngspice at once (trim, ratio_gain at 1.2 V
and core). The load of the first set stretches its times by about 1.6 against the second:

==========================================  ===============  ==============
Bench                                       Before           After
==========================================  ===============  ==============
trim, two seeds                             15.6 min         1.6 min
ratio_gain at 1.2 V, three sensors          15 min           2.6 min
core, four loads                            25 min           2.6 min
==========================================  ===============  ==============

The figures held: ratio gain 0.869581 against 0.86957, core codes 10.506, 18.803, 36.1 and
50.63 against 10.506, 18.802, 36.1 and 50.628 (inl_core 0.0043 against 0.0054 LSB).

CI on a clean clone (the time that .ci/run prints, 8 cores): 1746 s at commit 80df342, which
brought these changes, and 1374 s at commit 3474dea. With the larger pulse timer it took 1834 s at commit a0dfdfd,
1729 s at commit 42cb36b and 1588 s at commit f797b43, so the first of these was the spread
between runs rather than a lasting growth.

The model, model_check and the pulse_sink fault took CI to 3215 s at commit d234ed1 and
3128 s at commit cfa5cc0, over the 40-minute aim. The rows took 2313 s and the faults 888 s, one after the other (signoff plants
the faults after the rows). Cause: model_check runs convert's four conversions again at every
corner, since no bench reads another's results, and pulse_sink runs model_check once more at
every corner; their conversions are the longest runs (the 1.0 pF one, with the most edges,
took 9 to 10 minutes at typ). The rows were CPU-bound for most of the run (a load of 8 to 16
on 8 cores until model_check ended), while the faults ran at a load of 3 to 5, two corners of
pulse_sink at a time. noise_fine, the cheap model row, has no planted fault that reaches it
(see the README's model section), so the conversions had to get cheaper.

Nearly all of a conversion's run time is device evaluation: in convert's 2.2 pF deck at typ
(extracted layout, run alone with `rusage all`), the matrix load took 199 of the 236 s, over
89054 Newton iterations at 26658 time points. The iterations follow the charge tolerance.
Each line below is that deck with one option added, four to six runs side by side:

========================================  ======  ==========  =======  =================
Options added to the sign-off header      Points  Iterations  Seconds  Conversion's end
========================================  ======  ==========  =======  =================
none (chgtol=1e-16)                       26658   89054       237      274.4524 us
chgtol=1e-15                              17530   69010       168-188  +0.0003%
chgtol=1e-14                              9875    62970       158      +0.0065%
itl4=50, or trtol=3                       26658   89054       223-232  same
vntol=1e-5                                26719   88232       218      -0.0003%
abstol=1e-13                              26481   86497       238      -0.0001%
reltol=3e-4                               stalled at the pad diode
========================================  ======  ==========  =======  =================

Every simulation now runs with chgtol=1e-15, which takes 23% fewer iterations. chgtol=1e-14
saves only another 9% and moves the conversion's end 20 times as far. With 1e-15 the
ratio gain at typ came to 0.90417, 0.89543 and 0.905861 at 1.2, 0.9 and 1.32 V against
0.904215, 0.895433 and 0.905921 with 1e-16, and the trim of seed 1 to 0.0608% trimmed and
-1.5195% untrimmed against 0.0613% and -1.5161% (signoff sim at typ, extracted layout).

At commit 0c056e6, with chgtol=1e-15, CI took 3296 s: the rows 2157 s, the faults 1110 s.
Two causes showed in its logs. First, model_check started 23 minutes into the run, after trim
and startup, so its conversions ran last; and the pulse_sink fault runs model_check again,
two corners at a time. Second, the trapezoidal rule stalled in the 6.8 pF conversion at typ
at 552 us of 622 and in the 1.0 pF one at slow at 146 us, in convert and in model_check
alike, and each ran again with gear from the start. Neither itl4=50, nor itl4=200 with
itl3=20, nor the ESD diodes with their series resistance left out, nor the pad diodes taken as
fixed capacitors ran that deck through (the last stalled sooner, at 147 us), so the stall is
not the pad diode's, which ngspice names. Gear alone costs 1.28 times the trapezoidal rule
(the 4.7 pF conversion at typ: 287 against 224 s of CPU, the same N and M), about what the
stalls cost, so both stay.

- model_check converts without convert's aborted conversion first, which the model has no
  part in, and runs its four conversions and five block runs at once. The whole IP takes as
  many signoff jobs as there are cores, which gives each planted fault two where it had one.
  CI took 3010 s at commit e27b261 with these: over the 40 minutes still.
- The drawn core holds its chargers and trim legs as 1 um units, which Magic extracts as 268
  transistors. A netlist of the core's own, with the units that share their four nets and
  sizes merged into 176 transistors (signoff's `extracted` key), took 160.9 s of CPU for the
  4.7 pF conversion at typ against 203.7 s, with the same N, M and power and its end within
  0.001%, and CI took 2170 s at commit 9823d13. It had first left out the pre_layout=0 that
  signoff's extraction sets, so the kit's models added their own overlap and fringe estimate
  on top of the extracted wiring and the conversion ended 0.2% late. But trim read a larger
  mismatch on the merged core: sigma 1.35% and 1.43% untrimmed over 30 seeds for two orders
  of the netlist's lines, which draw different random numbers, and 1.37% with the units
  merged by their summed width instead of m, against 1.02% and 0.94% on Magic's unmerged
  netlist in the same two orders (make mc). Why the merged units read more mismatch was not
  found, and a sign-off netlist that moves a mismatch row by a third is no stand-in for the
  drawn core, so it was withdrawn.

CI time stays over its 40 minutes: 3010 s at commit e27b261 and 2909 s at commit 3308933,
with the merged netlist withdrawn, the best figure with the extraction that signoff makes. On
the cluster floorplan, with the coupling bench added to the drawn core's run, CI took 3127 s
on a clean clone of commit 0914c61: the whole IP's rows 2248 s and its planted faults 856 s,
with the drawn core's rows (1523 s, two jobs) running beside them on the same 8 cores. A clean
clone of commit 3575d1d, which changes only documents, ran the same decks to the same figures
in 3794 s (whole IP's rows 2833 s, faults 944 s), and a clean clone of commit 250e6de, whose
one change to the benches' code reads the same raw files alike, in 4104 s (rows 3179 s,
faults 898 s) to the same figures. A clean clone of commit efe81b3, which changes only the
description of a planted patch, ran them in 5360 s (rows 4123 s, faults 1210 s, the drawn
core's rows 2922 s), again to the same figures, so the CI time of the same decks moves by more
than two thirds between runs. It stays open.
