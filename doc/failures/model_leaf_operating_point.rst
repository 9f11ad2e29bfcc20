Charger operating point of the model's leaf at slow
===================================================

Once the trim legs summed their currents at CM, the model bench stopped at slow with "the
charger gives 71.06 nA in transient but 89.52 nA at the operating point of .noise" (model and
model_check, slow). The leaf deck then held the detector copy and the two charger copies in one
netlist.

Cause
-----

ngspice could not find the deck's operating point at slow and 0.9 V. Dynamic gmin stepping,
true gmin stepping and source stepping all failed, and the transient operating point that it
falls back on stopped with the charger bias at PB 0.533 V, where a transient from that point
settled at 0.541 V over some 5 us (charger 89.5 nA to 70.5 nA). The nodes that moved most were
those of the off trim legs, whose stacks hang between an open switch and CM on leakage and fell
by 30 to 65 mV. With every leg on (code 15), or with the legs on T as before, the operating
point and the transient agreed within 0.5 %. A tie from each off leg's top to CM did not help,
and neither did gmin, rshunt, itl1, noopiter or source steps. The same fallback also moved the
detector copy's bias, whose static trip level read 0.368 V in the joint deck against 0.380 V
alone.

Fix
---

The leaf now runs as two decks. The detector copy keeps its own deck, whose operating point is
found directly (trip level 0.380 V at slow, 0.9 V). The chargers run in a second deck with T
held at half that trip level. A first run of that deck goes through its transient, and the
node voltages at its end seed the operating point of the second run with .nodeset. The check
that a transient from the operating point keeps its current stays, and now passes: 70.48 nA
at the operating point against 70.48 nA held at slow and 0.9 V, and 77.34 against 77.34 nA at
1.32 V (model, slow). Seeding the joint deck was tried first. It fixed the chargers, but put
the detector copy, which is bistable next to its trip at slow, on its upper branch.
