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

