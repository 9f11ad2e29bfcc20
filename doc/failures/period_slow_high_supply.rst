Period at ss, 1.32 V and 0 °C
=============================

With the PB diode made of 32 units the charge current was 88 nA at typical and the 7 pF period was 54 us. At ss with rhigh at wcs, 1.32 V and 0 °C the bias current falls to about 0.65 of typical and the trip level rises with VDDA, so the period reached 90 us against the 70 us budget.

The PB diode and its mirror now have 24 units each, so one unit carries Iref/24 and the charge current at code 8 is about 115 nA. The 2 pF period is 12.7 us at typical and the 7 pF period at ss, 1.32 V and 0 °C is about 69 us. The margin is small, so any later change that lowers the charge current or raises the trip level must be checked at this corner.
