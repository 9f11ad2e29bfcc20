Standby current read too early
==============================

The conversion bench gave 667 nA with EN low at the typical corner and 0.87 nA at the slow one.
It read the supply 5 to 7.9 us after a `uic` start, while every node was still charging, so the
figure was settling current rather than standby current.

The standby bench now holds EN high for 100 us with no conversion, then low for 1 ms, and reads
the macro's VDDA in two windows of each state. It fails when the two windows differ by more
than 1 %. Its waveforms showed two faults with EN low:

* M2 of grucap_bias kept the whole supply across it with its gate at 0 V. Long lv NMOS have a
  low threshold, so its 64 units leaked about 9 nA at typical into R1. MRS, an NMOS switch on
  EN between M2 and R1, now opens that path. The macro's EN-low current fell from 11.2 nA to
  2.4 nA at typical.
* TX, the trip detector output in grucap_osc, floats once PB is clamped to VDDA, because both
  MPT1 and MN1 are off. It drifts with leakage through the threshold of the inverter behind it.
  At typical it crossed within 250 us after EN fell and drew up to 280 nA while it did, and at
  slow it was still moving at the end of the run, so the bench fails there. A PMOS from VDDA to
  TX gated by the oscillator's EN holds TX high, the same state as with the bias running.

====== ============ ================== ========================
Corner EN high (nA) EN low (nA)        EN low, TX held (nA)
====== ============ ================== ========================
typ    240.8        2.45               2.70
slow   135.8        0.106, not settled 0.105
fast   486.3        66.6               74.9
====== ============ ================== ========================

The first two columns come from `signoff sim signoff/grucap.toml standby` on the schematic. The
last one comes from the same deck run by hand with the TX pull-up added to a copy of the
grucap_osc netlist. At fast the EN-low current is the leakage of the logic and the wide output
devices at 70 C, shared by both oscillators (19 nA each), the test buffers (14 nA each) and the
bias (6 nA).
