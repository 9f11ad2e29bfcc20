Oscillator fires with its timing node at rest
=============================================

In a whole-IP run at ss, 0.9 V and 0 C with Cx = 1.0 pF and a 200 ns step limit, the latch
of OSC2 flipped within one accepted step of 5.5 ns while its inputs were steady. T2 stood at
0.163 V against a trip level of 0.375 V, and TZ, DZ and EN did not move, so OSC2 fired at 44%
of its trip level. The same deck with a 50 ns limit fired every edge at 0.370 to 0.375 V.

Cause
-----

The reset latch was a pair of cross-coupled NAND gates, so with its inputs at rest it had two
valid states, and ngspice was free to converge to the other one in a long step. The starved
trip detector made this easier. Its first stage hung on 50 nA tails behind a switch (MN1) that
was off below 0.3 V, so the nodes between the switch and the tails (TN, PM, TF) had almost no
drive for most of the ramp. Such nodes move on leakage and on the solver's tolerances, and the
"timestep too small" stalls that the first landing met sat at the same events.

We could not reproduce the flip with the old oscillator alone. The trip check below, run on
the first-landing schematic at the slow corner with the swap matrix, pad and 1.0 pF, fired all
16 edges within 2.8% of the trip level at 200 ns and at 50 ns, also from a `uic` start. The
flip needs the whole-IP deck, but the structure that allows it is gone.

Fix
---

The oscillator no longer has a bistable element or a node without drive.

- The trip detector is a differential pair (MN1 on T, MN2 on VR) with an always-on tail. Its
  loads are cross-coupled at 0.8 of the diode, which raises the gain without hysteresis. Every
  node carries current from a device that is on, and with T well below VR there is exactly one
  operating point.
- The reset state is held as charge on the timer cap CD. The trip fills CD, and the MNM sink
  empties it, so at rest CD is empty and the pulse cannot start without a trip.

A bench that counts edges should still check each edge against the level of its timing node.
The trip check (osc_trip) does this for every rising edge of the detector output TX.

Results
-------

osc_trip at ss, 0.9 V, 0 C (schematic, swap matrix, 0.2 pF pad, 1 kOhm and 1.0 pF):

============  =====  =====================================
Step limit    Edges  Largest deviation of T from the trip
============  =====  =====================================
200 ns        16     0.91%
50 ns         16     0.91%
============  =====  =====================================

The period at both limits is in the table of the bench's log. For the whole-IP benches we
keep the 200 ns limit, with this check as the guard.

The check in the command benches takes each ramp from its lowest point since the edge before
it. It first took the highest value of T between two edges, so a second output edge just
after a reset borrowed the peak of the trip before it and passed. A trial reroute of the core
gave exactly that at fast: the output fell at the end of the reset and rose again for about
2 ns with T near 0 V, and the logic counted both edges. The check's tests hold that case.


A pulse timer with a set-dominant latch, tried later to make the pulse's share follow the
supply, flipped the same way: in ratio_gain on its extracted core, one oscillator's trip
flipped the other's latch in a 200 ns step, and a 2 ns limit did not reproduce it (see the
note on the ratio gain spread). It was not kept.
