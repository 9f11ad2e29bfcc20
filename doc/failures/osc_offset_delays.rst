Oscillator offset C0 three times its budget
===========================================

The first oscillator gave ratio gains of 0.9156 at typical, 0.9006 at typical and 0.9 V, and
0.8884 at fast and 0.9 V, so C0 = Cref (1/gain - 1) came to 185 to 228 fF. The architecture
allows 60 fF for the part that does not follow the MIM, drifting by at most 10 fF.

Cause
-----

Three delays were added to every period and none of them scaled with the trip level:

- The reset pulse lasted 0.44 us at 115 nA and a 0.645 V trip level, about 78 fF, while the
  6.8 pF sensor is empty well before that.
- The detector's first stage ran on 50 nA tails and took about 0.3 us to pull TX down.
- The trip level followed VDDA (0.645 V at 1.2 V, 0.484 V at 0.9 V, 0.375 V at the slow
  corner) as VDDA minus the VSG of a PMOS stack, so the same delay cost more at low supply.

The charger's 28 fingers also put a wide drain junction on T.

Fix
---

- The trip level is VR, 3/7 of VDDA from a ladder of seven equal PMOS diodes, each in its own
  well, with a 3 : 4 MIM divider that makes VR follow supply steps at once. A ratio of VDDA
  keeps the 7 pF period at ss, 1.32 V and 0 C well inside 70 us.
- The detector is a pair on a 620 nA tail with cross-coupled loads, followed by a mirror
  output stage.
- The pulse is CD (about 15 fF of MIM) filled at the trip and emptied by a mirror of PB units
  down to an inverter near VDDA/2. Both the span and the trip level are fractions of VDDA and
  the sink follows the charger, so the pulse term follows the MIM. It is sized so that the
  6.8 pF sensor is below 1 mV at the end of the pulse at the fast corner, where the pulse is
  shortest in relation to the need.
- The charger drives T through a cascode (MCC, two fingers around one drain), which also keeps
  the T steps off PB.

The tail costs current. One oscillator with its trim leg draws 0.96 uA at typical (osc_block,
typ, schematic), so with the 0.24 uA of the bias the analog macro takes about 2.2 uA, under
the 2.5 uA of the power budget.

Results
-------

On the schematic, the oscillator block bench gave C0 = 101.9 fF at typ, of which 29.2 fF came
from the pulse, 14.8 fF from the detector delay and 57.9 fF from junctions and wires
(osc_block, typ, schematic, before the core was drawn). The drawn core adds its wiring to
every one of these terms; the note on the ratio gain spread follows C0 on the extracted core.
