Start-up fault ends in a bench error
====================================

With the planted start-up fault (the gate of MSS on NB), the startup bench at slow with a
10 us ramp stopped with its own error, "the reference copy is not settled", so signoff counted
an error and not a failing row, and the fault was not caught.

Cause
-----

The reference copy starts near the working point and gives the settled current. With the
fault the bias has no working state at slow, so the copy fell to 23 pA, which the bench took
for a reference that had not settled.

Fix
---

A reference copy that falls below 10 nA shows a bias with no working current, and the bench
reports the start-up time as the whole run (1e6 us), which fails bias_startup. A copy that
still carries current but drifts by 0.1% or more remains an error.

Results
-------

startup at slow, ramp 10 us (schematic): 13.9 us on the design, 1e6 us with the fault applied
to a copy of the tree.
