Swap matrix on-resistance near mid-rail at the slow corner
============================================================

The transmission gates of grucap_swap miss the 50 kOhm on-resistance budget at the top of the ramp at the slow corner (ss, 0.9 V, 0 C). With 2u/4u gates the small-signal Ron of a path is 0.64 kOhm at 0 V but rises to 253 kOhm at VDDA/2, while it stays under 5 kOhm at typical, fast and ss at 1.32 V. The budget near 0 V is met everywhere.

Cause
-----

At 0.9 V and 0.45 V on the node, both devices see about 0.45 V of gate drive, and the NMOS also carries 0.45 V of body bias. At ss and 0 C both thresholds are close to that, so both devices sit in weak inversion together. Ron falls only a little faster than 1/W, so the budget would need about 6u/12u gates, which put more than 60 fF on T1 with the CX side. That is the whole C0 budget.

Sweeps of the bench's path at ss, 0 C:

============  =====================  ===================
VDDA          Ron at VDDA/2 (kOhm)   Ron at 0 V (kOhm)
============  =====================  ===================
0.90 V        253                    0.64
0.90 V, 27 C  123                    0.65
1.08 V        22.6                   0.41
============  =====================  ===================

Fix
---

We keep 2u/4u and trade Ron against capacitance, which is about 10 fF at T1 alone and 21 fF with the CX side (wire loads excluded). The on-resistance matters through the drop it takes from the 90 nA charging current. That drop is 22 mV at VDDA/2 at the slow corner, and it is the same in both oscillators because they carry the same current to the same trip level, so it scales both periods by the same factor and cancels in Tx/Tref. What is left is the T-side parasitic charged to the full trip level, which moves C0 by a few fF. Reset is not affected, because the discharge current makes T1 the source of the NMOS, which then sees the full VDDA of gate drive. A 2u reset NMOS discharges 6.8 pF plus pad from 0.45 V to 1 mV in 117 ns at the slow corner.

The ratio_gain rows at the slow corner are the check that this trade holds. Should they fail, the gates need a boosted drive or the trip level must come down.
