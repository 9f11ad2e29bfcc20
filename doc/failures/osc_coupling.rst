Coupling between the two oscillators
====================================

In a noiseless whole-IP run at typical, the Cref-loaded period varied from 12.07 to 12.15 us
from cycle to cycle (sigma 0.24%), the same at 10 ns and 50 ns step limits. The long period
came with an OSC1 reset and the short one after it. PB and NB moved by about 1 mV around each
OSC1 reset and took microseconds to settle.

Cause
-----

Every PB-gated device whose drain swings couples charge into PB through its gate-drain
capacitance. In the first oscillator these were the 28-unit charger, whose drain is T and falls
by the whole trip level at each reset, the detector's 16-unit top tail and the 16-unit timer
source. One unit changes its current by about 2.8% per mV of gate voltage in weak inversion,
so 1 mV on PB is a large step for the other oscillator's charger.

Fix
---

- The charger drives T through the cascode MCC. Its gate VCP is local to each oscillator,
  biased by a narrow PMOS diode on two NB units and held by a 16 um2 gate capacitance, so the
  drain of MC moves by a few mV at a reset.
- The detector no longer takes current from PB. The timer source MT drives a diode (MND) whose
  node hardly moves.
- The tails on NB (detector, cascode bias) have drains that move by tens of mV only.

The trim leg still has its four PB-gated drains on T. They are small against the charger, and
the bench below includes them.

Results
-------

osc_coupling at typical (schematic): two oscillators with their trim legs on one bias and one
swap matrix, OSC1 on 2.0 pF and OSC2 on 1.4 pF, cycles 3 to 14 of OSC1 at a 20 ns step limit.

=====================================================  =========
Figure                                                 Value
=====================================================  =========
OSC1 period, OSC2 stopped                              9.4848 us
Cycle-to-cycle spread, OSC2 stopped                    0.0006%
OSC2 period                                            6.7645 us
Largest move of one OSC1 cycle with OSC2 running       0.039%
=====================================================  =========

On the extracted core
---------------------

The drawn core couples the oscillators far more than the schematic. In the mid-scale runs of
the trim bench on the extracted core (30 seeds at typical, 4.7 pF on the sensor), a
Cref-loaded period that holds a reset of the other oscillator is 0.25% longer than one that
does not (163 and 226 periods, +0.15% and -0.09% against each run's median). The suspected
path is PB: T1 and T2 each carry 2 to 3.5 fF to it in the extraction, and PB, a few picofarads
of gate on a bias of some 100 nA, should take microseconds to recover from the charge of a
reset. No run has yet separated this path from the others. This stands open in
signoff/pending against the 0.1% aim. The trim bench first took each period over eight cycles, so
that the resets of the Cx-loaded oscillator averaged out. It now holds CX at VSS while it
measures, so that the oscillator on CX stays reset and the coupling, which belongs to the
conversion and not to the mismatch that trim takes out, does not enter the trim codes. The
conversion figures still carry it.

Path on the extracted core, and the shield
------------------------------------------

Runs of the core bench's deck at typical with 4.7 pF on CX, OSC2 on Cref in the direct state,
taken to 330 us without the edge stop, each with one change to the extracted netlist of the
core. Each OSC2 period from the second after the release (27 of them) is grouped by whether an
OSC1 edge falls inside it; the figure is the mean of those with an edge against the mean of
those without.

===============================================================  =====================
Extracted netlist                                                Period with a reset
===============================================================  =====================
As extracted                                                     +0.27%
T1 and T2 to PB and NB taken out (4 capacitors)                  +0.44%
Every capacitor between the two oscillators taken out (289)      +0.11%
Only T1 to T2 taken out (3.7 fF)                                 +0.11%
Only TN1 to TN2 taken out (7.3 fF)                               +0.27%
Every capacitor between the two trim legs taken out              +0.27%
OSC1 held off (OSC2 alone, spread of its periods)                0.011%
===============================================================  =====================

So the path is the 3.7 fF between T1 and T2, not PB: a reset drops T1 by the trip level and
pulls T2 down by about 1 mV of its 0.53 V ramp. The two trunks ran two tracks apart along the
trim rows. The layout now puts VDDA's track between them in every row that holds both, which
brings T1 to T2 to 0.13 fF and the figure to +0.026% (same deck on the new extraction), within
the 0.1% aim. The shield adds 12 fF to each T node (80.9 and 84.8 fF of wiring), which lowers
the typical core code at 4.7 pF from 36.10 to 35.99 (core bench, extracted layout) and leaves
the conversion codes at typ and fast as they were at 4.7 pF (36 and 39; convert, extracted
layout).

With the risers in the middle of their pads
-------------------------------------------

Once every riser moved to the middle of its pads (see the note on the ratio gain spread), the
core bench's runs gave, over the OSC2 periods after the first, a period that holds an OSC1
edge 0.12 to 0.13% longer than the median at typ and 0.28 to 0.32% at fast (4.7 and 6.8 pF,
five such periods in each run, extracted layout). The runs are short, so these figures carry
a few hundredths of a percent of scatter. The trunks of T1 and T2 keep their shield. A run at
fast with 6.8 pF in which the four source fingers of OSC1's pulse timer (MT) took their gate
from an ideal copy of PB gave +0.313% against +0.316%, so the pulse timer's share of PB is
not the path. The runs below show that PB does carry a share, through the timing node itself.

Three paths, and short source and drain strips
----------------------------------------------

Long runs of the core bench's 4.7 pF deck at fast (330 us without the edge stop, 53 OSC2
periods of which 21 hold an OSC1 edge), each with one change to the extracted netlist. The
range is that of the 21 periods against the median of the others; it alternates with the
phase at which the OSC1 edge falls.

=========================================================================  ==================
Extracted netlist                                                          Period with an edge
=========================================================================  ==================
Layout before this change, as extracted                                    +0.19 to +0.40%
T1 to CREF, CX to T2, CX to CREF and T1 to T2 (8.1 fF) moved to VSS         -0.21 to 0.00%
TN1 to TN2 (13.4 fF) taken out                                             +0.19 to +0.40%
the four above and T1, T2 to PB (3.2 and 1.8 fF) taken out                 +0.01 to +0.16%
Short strips, CX and CREF risers apart, T risers on Metal5, as extracted   0.00 to +0.20%
the same, with OSC2's NB from a bias of its own                            +0.01 to +0.21%
the same, with OSC2's PB from a bias of its own                            +0.25 to +0.33%
the same, with its own PB and the 3.5 fF between T and loads to VSS        +0.07 to +0.15%
=========================================================================  ==================

The layout as it now stands, with Metal4 landing pads at each via of the T risers, gives the
same 0.00 to +0.20% at fast, and at typ -0.16 to +0.18% of the median, where the periods
without an edge scatter by 0.06% (same deck, 28 OSC2 periods).

So three paths add up. The capacitance between one oscillator's timing node and load and the
other's lowers the other ramp by that capacitance over the 2 pF load, times the trip level,
which lengthens the period by 0.18% for the 3.5 fF that is left. Most of it sits in the open swap switches themselves (0.9 fF across the 4 um PMOS, 0.5
fF across the 2 um NMOS) and in the adjacent CX and CREF risers, which coupled 1.9 fF before
they were kept apart. A reset also pulls PB down through the 2.9 fF between T1 and the bias
tracks that its riser and trunks cross, and every charger then runs faster for the
microsecond or two that PB takes to recover. That shortens the period that holds the reset
by up to 0.3%, depending on where in it the reset falls. About 0.1% more is left with both
taken out. It is most likely capacitance inside the devices, which an edit of the extracted
netlist cannot take out, but that has not been shown. NB carries nothing measurable.

Each of these paths moves charge into the other oscillator at the reset and takes it back
along the next ramp, so a whole OSC1 cycle leaves the other's phase unchanged. The count of
OSC2 periods at the close of a 16-period window moved by 0.002 periods when the 8.1 fF were
moved to VSS (40.1920 against 40.1898, same runs), which is 0.002 LSB in fast mode. The
single period still moves by more than the 0.1% of the plan, and the figure stays open in
signoff/pending.

The cluster floorplan, and a bench for the shift
------------------------------------------------

The coupling bench (benches/coupling.py, `signoff sim signoff/grucap_core.toml coupling`)
now gives this figure on every extracted core. It runs the core bench's deck in the direct
state with 5.4 pF on CX, where the Cx-loaded period is 2.4 to 2.9 times the Cref-loaded one,
so the 13 OSC1 resets of its run fall across the whole OSC2 period, and prints the largest
move of an OSC2 period that holds a reset against the median line of the clean periods; its
row osc_coupling asks for at most 0.1%. On the previous floorplan it gave 0.247% at fast.

With every device on T in a cluster under the swap matrix (see the core layout note), T1 and
T2 cross no bias track: the extraction holds no capacitance from either to PB or NB, and
0.02 fF between them. Yet the shift grew (coupling, extracted layout):

======  =============================  ========  ===========================
Corner  Periods that hold a reset      Mean      Scatter of the clean periods
======  =============================  ========  ===========================
typ     -0.079 to +0.201%              +0.167%   0.123%
slow    +0.069 to +0.195%              +0.147%   0.106%
fast    +0.186 to +0.323%              +0.300%   0.146%
======  =============================  ========  ===========================

The bench's own deck at fast (5.4 pF), with one change to the extracted netlist of the core,
splits the shift. The capacitors are moved to VSS on both sides, so every node keeps its load:

=========================================================================  ==========  =======
Extracted netlist                                                          Shift       Mean
=========================================================================  ==========  =======
As extracted                                                               +0.323%     +0.300%
T1 to CREF, CX to T2, CX to CREF and T1 to T2 (3.9 fF) moved to VSS        +0.121%     +0.100%
Every capacitor between the two oscillators (63 fF) moved to VSS           +0.141%     +0.101%
Those between the trim legs and CMs of the two (39 fF) moved to VSS        +0.344%     +0.302%
Those between one oscillator and PB or NB moved to VSS                     +0.329%     +0.302%
=========================================================================  ==========  =======

So the path left is the 3.9 fF in the swap matrix, as in the runs above with OSC2's PB on a
bias of its own (+0.25 to +0.33%). A reset drops T1 and CX by the trip level within one OSC2
period, while the charge comes back spread over the whole OSC1 ramp, so the period that holds
the reset stands out by about 3.9 fF over the 2.15 pF on T2. T1's pull on PB, which shortened
that period before, is gone, so the shift is now larger than on the previous floorplan. It
needs less capacitance across the open switches, for example switches split in two with the
middle held to VSS while open, which the swap matrix does not have. The row stays open in
signoff/pending with its figure.
