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
fallback value. The start-up times against it are 10.2 us from the 10 us ramp and 11.2 us from
EN (startup, typ, schematic).
