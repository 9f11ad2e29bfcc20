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

A switch under the detector tail
--------------------------------

A wide NMOS (MTS, 4 um / 0.13 um) between the tail MTL and VSS, gated by the oscillator's
enable, turns the tail off between conversions. It was drawn in the tail row and run on the
extracted core (standby, extracted layout):

====== ============ ============
Corner EN high (nA) EN low (nA)
====== ============ ============
typ    371          4.6
slow   209          0.13
fast   774          130
====== ============ ============

With EN high only the bias and the oscillators' own bias branches (the timer diode and the
cascode bias) were left, and with EN low the stack of switch and tail leaked far less than
the tail alone. The switch kicked both VR down by 3 mV as the oscillators started, and they
came back within about 30 us (core bench deck at typ with VR saved), on top of the 7 mV that
VR rises by in the first 50 to 100 us of oscillation with or without the switch. The core
bench's codes and the conversions at fast were as before (40.16 at 4.7 pF against 40.17; err47
3.73 LSB, convert, extracted layout). But the trim bench failed its row: mismatch_trimmed
reached 0.308% over 30 seeds at typ against 0.3%, with steps measured on the part of 0.36 to
0.74% where the same layout without the switch gives 0.33 to 0.63% and 0.213%. Taking the four
cycles from the sixth edge after TEST_EN instead of the second left it at 0.308%, so it is
not the settling after the kick alone. The switch is undone and idle_en_high stays open. A
first version that also held TX low with a small NMOS while EN was low put TX's track between DX and TY
and stopped the pulse timer at mid-rail (TX to DX 3.8 fF against 0.7 fF), which the core
bench caught as a code of 33 at 6.8 pF.
