Trim residual above half a step
===============================

Over 30 seeds at typical the trimmed mismatch reached 0.29% against the 0.3% limit, and five
seeds ended between 0.23% and 0.29%, above half of the nominal 0.45% step. The untrimmed
sigma was 1.94% against the 1.5% of the plan, and the worst seed (+4.36%) needed codes 13 and
3, close to the end of the range.

Cause
-----

The procedure took both codes from the mid-scale mismatch and the nominal step in one go. The
step of a part differs from the nominal one, so a seed whose mismatch lies near a half-step
boundary was rounded to the wrong side and never corrected. The large untrimmed spread came
from the trip level of the old detector, a PMOS stack of 0.3 um2 devices that set the trip
level directly.

Fix
---

The procedure simulates the picked codes, then the codes one LSB further in the direction
that the residual asks for, and keeps the pair with the smaller residual. The residual is then
at most half of the part's own step plus the error of a four-period measurement. The bench
also prints the step that the mid-scale and the last run imply (trim_step_pct).

The trip level of the new detector is VR from a ladder of 8 um2 diodes, compared by a pair.

MISMATCH_TABLE
