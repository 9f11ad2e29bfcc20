ngspice stalls named in the sensor's pad diode
==============================================

Whole-IP runs stopped with "Timestep too small" and "trouble with diodevdd_mod-instance
d.xsensor.xesdp.diodevdd_2kv" at the slow and fast corners, and at 1.32 V, while typical at
1.2 V ran through. Two kinds of stall showed, and neither is the diode's fault.

At the first time point. Every bench started with `uic` and the supplies stepping to their
full value at t = 0. The ESD diodes hold junctions of 22 to 33 fF behind series resistances of
8 and 0.02 Ohm (diodevdd_2kv and its substrate diode), so the step asks for amperes for a
fraction of a picosecond. ratio_gain at fast stopped there at 2.2 pF and 1.32 V. With the
supplies ramped from 0 V in 1 us, as a real supply comes up, the same deck ran through, and so
did ratio_gain at typical with 1.32 V and 4.7 pF (50 ns step limit) and at slow with 2.2 pF
(200 ns and 50 ns).

In the middle of a run. convert at slow still stopped after the ramp: at 330 and 445 us (4.7
and 6.8 pF). We then tried the sensor model with the ESD diodes' series resistances set to zero,
and with two kit dpantenna diodes of the same capacitance (within 1.3 % from 0 V to the supply)
in their place, and with gmin at 1e-15. Every one of these stalled too, now and then at other
times, and each time ngspice named the diode between CX and VDDA. In all seven stalls one timing
node, T1 or T2, stood between 0.355 and 0.360 V, 95 to 96 % of the 0.375 V trip level at slow,
where the old trip detector's starved first stage switches. A runt OSC1 edge of 1.3 ns, with T1
at 0.359 V and no reset after it, came from the same place in a run that went through. The
diode is only the device whose convergence test ngspice reports. The cause is the detector.

Fix
---

Benches ramp VDDA and VDDD from 0 V in 1 us. The sensor model keeps the kit's ESD diodes. The
detector was redesigned (see the oscillator's own note), and every bench that counts oscillator
edges now checks each edge against its ramp: the timing node must have reached within 5 % of
the median trip level, and must have been reset below a tenth of it before the next edge. The
runt edge above fails that check.

Again with the trapezoidal rule
-------------------------------

After the benches moved to the trapezoidal rule (see the note on CI time), ratio_gain at slow
process and 1.32 V stopped at 332 us with 6.8 pF, "Timestep too small" and "trouble with
diodevss_mod-instance d.xsensor.xesdn.diodevss_2kv". Again the diode was only the device that
ngspice named. At that moment OSC1's detector was switching (T1 at 0.564 V against a VR1 of
0.565 V, A and B crossing, TX at 0.45 V), and the pad, tied to T1 through the swap switch,
followed T1. The diode's 0.02 Ohm series resistance against its 28 fF makes a node of under a
femtosecond, which the trapezoidal rule does not damp.

The same deck ran through with gear, and with the trapezoidal rule damped by xmu=0.3, and the
two gave OSC1 periods within 0.003% of each other. But with xmu=0.3 in every run, ratio_gain at
typ and 0.9 V stopped the same way at 109 us with 4.7 pF, as OSC2's detector switched, where
the undamped rule had run through. A deck that stalls now runs once more with gear, and the
bench prints NAME_gear_rerun = 1 and keeps the first log as NAME.trap.log. The failing typ, 0.9 V
deck ran through that way. The sensor model keeps the kit's ESD diodes.

With gear as well
-----------------

On the core with the timing node's cluster under the swap matrix, ratio_gain at slow process
and 1.32 V stalled at 187 us with 6.8 pF under the trapezoidal rule, and its gear rerun
stalled again at 357 us, both named in diodevdd_2kv, with T2 at 0.566 V against its trip level
of about 0.57 V (signoff sim, extracted layout). The same deck ran through with gear and each
of: a step limit of 100 ns, reltol=5e-5, chgtol=1e-16, and rshunt=1e15. The rerun now takes
gear with chgtol=1e-16, the tolerance under which the benches ran clean before the note on CI
time eased it, so a deck that stalls twice is one that stalls under the tighter tolerance too.
