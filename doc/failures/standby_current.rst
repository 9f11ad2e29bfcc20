Standby current read too early
==============================

The conversion bench gave 667 nA with EN low at the typical corner and 0.87 nA at the slow one.
It read the supply 5 to 7.9 us after a `uic` start, while every node was still charging, so the
figure was settling current rather than standby current.

The standby bench now holds EN high for 100 us with no conversion, then low for 3 ms, and reads
the macro's VDDA in two windows of each state. It fails when the two windows differ by more
than 1 %. Its waveforms showed two faults with EN low:

* M2 of grucap_bias kept the whole supply across it with its gate at 0 V. Long lv NMOS have a
  low threshold, so its 64 units leaked about 9 nA at typical into R1. MRS, an NMOS switch on
  EN between M2 and R1, now opens that path. The macro's EN-low current fell from 11.2 nA to
  2.4 nA at typical.
* TX, the trip detector output of the first oscillator, floated once PB was clamped to VDDA.
  At typical it crossed the threshold of the inverter behind it within 250 us after EN fell
  and drew up to 280 nA while it did. The oscillator that replaced it drives TX from a mirror
  output stage whose NMOS (MN7) stays weakly on through the leakage of its own mirror, so TX
  sits at 0 V with the bias off.

With the final oscillator and the extracted core every corner settles (standby, extracted
layout):

====== ============ ============
Corner EN high (nA) EN low (nA)
====== ============ ============
typ    1870         19.2
slow   1045         1.07
fast   3336         366
====== ============ ============

With EN high and no conversion, each oscillator's detector tail draws about 620 nA at typ,
which is most of the idle current. With EN low two parts remain. The detector tails, 32 units
of 4 um length with their gates at 0 V, leak about 80 nA each at fast, and the two trip
ladders draw their design current of 0.9 nA each at typ and 27 nA each at fast. Switching the
tails and the ladders off was tried and undone, because VR then took tens of microseconds
(tail) or milliseconds at slow (ladder) to settle again (see the note on the ratio gain
spread).
