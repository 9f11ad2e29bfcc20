ngspice stalls in the sensor's pad diode
========================================

Whole-IP runs stopped with "Timestep too small" and "trouble with diodevdd_mod-instance
d.xsensor.xesdp.diodevdd_2kv" at the slow and fast corners, and at 1.32 V, while typical at
1.2 V ran through. Two kinds of stall showed.

At the first time point. Every bench started with `uic` and the supplies stepping to their
full value at t = 0. The ESD diodes hold junctions of 22 to 33 fF behind series resistances of
8 and 0.02 Ohm (diodevdd_2kv and its substrate diode), so the step asks for amperes for a
fraction of a picosecond. ratio_gain at fast stopped there at 2.2 pF and 1.32 V.

In the middle of a run. With the supplies ramped in 1 us, ratio_gain at fast and at typ with
1.32 V ran through, but convert at slow still stopped at 330 us (4.7 pF) and 445 us (6.8 pF),
again in diodevdd_2kv. A copy of the three ESD diode models with their series resistance set to
zero stopped earlier, at 82 us, so the stiff series node is not the cause. We did not find the
term of the junction model that trips the step control.

Fix
---

Benches ramp VDDA and VDDD from 0 V in 1 us, as a real supply does. The sensor model's pad
uses two kit dpantenna diodes (p+ in n-well), 6 and 6.25 um square, in place of
diodevdd_2kv and diodevss_2kv. The bench pad_cv compares the two pairs from 0 V to the supply
at every corner: the capacitance differs by 1.13 % at most at typical, 0.96 % at slow and
1.28 % at fast (signoff sim, schematic), and the pad totals 252.5 fF at 0.4 V and typical
against 252.1 fF. Both pairs leak well under 1 pA. The n+ dantenna was tried first and
dropped, because its soft breakdown leaks 47 pA at 27 C and 150 pA at 70 C. With the
stand-ins, the slow conversion at 4.7 pF that had stalled ran through (N = 32).
