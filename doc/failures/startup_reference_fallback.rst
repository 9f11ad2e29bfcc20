Start-up reference from a fallback operating point
==================================================

The start-up bench took its settled reference current from an operating point of the whole
deck. That operating point failed gmin and source stepping, and ngspice settled it by its
transient fallback, so nothing showed that the reference was settled. At typical it read
94.13 nA.

The reference copy is now started near its working point (PB at VDDA - 0.3 V, NB at 0.15 V)
and simulated in the same transient as the supply-ramp copy. The reference is the mean of its
last 50 us, and the run fails unless that stretch moves by less than 0.1 % and lies above 10 nA.
At typical it settles to 95.23 nA and moves by 0.0004 % over the last 50 us, 1.2 % above the
fallback value. MRS, which grucap_bias gained at the same time, lowers Iref by about 0.1 % by
hand estimate, so the difference comes from the fallback.

=========== ============ ======================= =================
Corner      Iref (nA)    From the 10 us ramp     From EN
=========== ============ ======================= =================
typ         95.23        10.2 us                 11.2 us
slow        59.36        16.0 us                 14.5 us
=========== ============ ======================= =================

The figures come from `signoff sim signoff/grucap.toml startup` on the schematic. From the 1 ms
ramp the bias settles before the supply reaches 90 % at typical (0 us) and 15.6 us after it at
slow. With the planted gate fault the copy raised by EN never starts, and the bench fails at
typical with 1e6 us.
