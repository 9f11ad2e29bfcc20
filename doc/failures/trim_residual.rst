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
at most half of the part's own step plus the error of the period measurement. The bench
also prints the step that the mid-scale and the last run imply (trim_step_pct).

The trip level of the new detector is VR from a ladder of 8 um2 diodes, compared by a pair.
We found the largest contributors with a DC study of one oscillator at typical on the
schematic: the kit's mismatch models with mm_ok=0 on every device outside one group, 25 seeds
(1 to 25), reading the static trip level and the charge current at T = 0.2 V. The period
spread is that of VT / I, and the spread between two oscillators is the square root of 2 times
larger. The first sizes of the detector had minimum-area loads for speed:

==========================================  ==================  =====================
Group with mismatch                         sigma of VT or I    sigma between the two
==========================================  ==================  =====================
Pair MN1, MN2 (1.5u/1.5u)                   0.63% (VT)
Loads MP3 to MP6 (0.5u/0.25u)               1.11% (VT)
Output mirrors MP7, MP8, MN7, MN8           0.48% (VT)
Charger MC (28u/10u) and trim leg           0.42% (I)
Every device, first sizes                   1.29% (VT)          2.11%
Every device, final sizes                   0.80% (VT)          1.45%
==========================================  ==================  =====================

The final sizes make the loads long and narrow (0.3u/1.2u), which lowers their gm against the
pair as well as their offset, lengthen the output mirrors and widen the pair to 2u/1.5u. Each
step costs detector delay through the capacitance on A, B and TX, so we stopped where the
delay at the slow corner came close to 1% of the period.

Results
-------

On the schematic (signoff run at commit 8249989, 30 seeds at typical) the untrimmed sigma was
1.20% and the worst trimmed seed 0.23%, with codes from 4 to 12.

On the extracted core the same procedure reached 0.359% (CI run of commit f19090e), three
seeds over 0.3%. The steps that the runs implied ranged from 0.22% to 0.73% an LSB against the
nominal 0.44%, so the four-period measurement, not the leg, set the residual. Each reset of
the Cx-loaded oscillator lengthens a Cref-loaded period by about 0.25% there (see the note on
coupling between the oscillators), and four periods hold one or two of them. The procedure now
takes each period over eight cycles. Over the first 22 seeds (signoff sim trim at typical,
extracted layout, stopped there to free the machine for CI) the implied steps came to 0.22%
to 0.47% and the worst trimmed seed to 0.255% (seed 21). The smallest steps (0.22% to 0.34%) came where TRIM1 moved from 8 to 7, which trades
the single unit of bit 3 for the three lower legs.

The eight-cycle measurement was the long tail of CI (see the note on CI time). The procedure
now holds CX at VSS, so the oscillator on CX stays reset, and takes each state's period in a
run of its own over four cycles. The coupling then no longer enters the trim codes; it stays
a figure of the conversion.

Its first version took the four cycles from the first edge after TEST_EN. The first period
there is about 0.25% longer than the ones after it, while the oscillator settles, and by a
share that moved with the codes, so the steps implied came to 0.25% to 0.56% an LSB, the
smallest wherever TRIM1 moved between 8 and 9, which looked like a short lowest leg of TRIM1.
The cycles now start at the second edge, which does not reach the end of the lag of OSC1
that the datasheet's Trim section describes. With the VDDA track between T1 and T2 (see the note
on coupling between the oscillators), over 30 seeds (signoff sim trim at typical, extracted
layout, trap and chgtol=1e-16) the worst trimmed seed came to 0.221% (seed 30), the untrimmed
sigma to 1.32%, the implied steps to 0.34% to 0.45% an LSB, those at TRIM1 8 and 9 among
them (0.36% to 0.41%), and the codes to 4 to 11. The extraction with the shield numbers the
devices anew, so each seed draws other mismatch than in the runs before it.
