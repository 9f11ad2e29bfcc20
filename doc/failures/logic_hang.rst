Conversion control hangs when an oscillator stops after the close
==================================================================

grucap_ctrl has no clock of its own. START, OSC1 and OSC2 each clock their own domain, so a conversion that waits on a stopped oscillator hangs until RST_N. Three such waits were found. A sensor short between the direct close and the rise of SWAP stopped OSC1 while it still carried Cx. A Cref-loaded OSC1 that stopped in the swapped pass left OSC2 counting with nothing to end the pass. A Cref-loaded OSC1 that stopped while OSC2 was held for the swap left no oscillator running at all.

Cause
-----

Once OSC2 had acknowledged a close it stopped counting and waited on OSC1 without a bound, and its saturation ended only the direct pass. The swap sequence also held OSC2 in reset from the OSC1 edge after the acknowledge until the edge that opened the swapped window, so for two OSC1 periods the logic depended on OSC1 alone.

Fix
---

The OSC2 domain ends the conversion with DONE and ERR on saturation in either pass, and after 256 of its own edges when OSC1 has not answered an acknowledge. A running OSC1 ends a pass within 3 of its periods, which is under 192 OSC2 edges for any count below 1023, so it always comes first.

The swap sequence now keeps OSC2 running until the swapped window opens, and holds it only for the OSC1 pulse that opens the window:

.. list-table::
   :header-rows: 1

   * - OSC1 event
     - SWAP
     - OSC2_EN
     - OSC2
   * - edge that reads the acknowledge of a direct count below M
     - rises
     - high
     - runs on Cx, edges not counted
   * - opening edge (t0)
     - high
     - falls
     - held in reset, Cx discharged
   * - end of the opening pulse (t0 + td)
     - high
     - rises
     - ramp starts, edges at t0 + k T2

SWAP rises while the OSC1 pulse resets Cx, so Cref reaches the OSC1 node in time to be reset too and the next OSC1 ramp is a clean Cref period. That ramp ends on the opening edge. Both oscillators then start their ramps when the opening pulse ends, so the OSC2 edges fall at whole OSC2 periods after the opening, exactly like the OSC1 edges. With the up-counter preset to 1 the swapped count is floor(M T1 / T2) + 1. Had we released OSC2 on the rising OSC1 edge, its ramp would start one reset pulse early and bias every swapped count by td / T2, up to 5% of a count at 1 pF.

Because OSC2 runs on Cx while it waits, its idle count also ends a conversion whose Cref-loaded OSC1 stops before the window opens. The wait costs only a few OSC2 edges, because a swap needs a count below M and so a Cx below Cref. The swapped pass also starts one Cref period earlier than with the old hold.

OSC2_EN is low while the clear is asserted or while both OSC1 and a flag (hold2) are high. hold2 is a flop on the falling OSC1 edge, so it only changes while OSC1 is low and the gate cannot glitch. The OSC2 domain starts the swapped count from a second falling-edge flop (opened), which rises as the hold ends. No OSC2 edge can come within td of that moment, so opened needs no synchroniser. Note that both flops put a falling OSC1 edge into the timing constraints.

Bias off
--------

With EN low the chargers carry no current and neither oscillator trips, which would hang any conversion. EN is therefore combined with RST_N into the reset of the logic. START is ignored while EN is low, and EN falling ends a conversion at once with DONE low and every output cleared, exactly as RST_N does. This also clears a finished result, so N, M and SWAPPED must be read before EN falls.

Testbench
---------

The oscillator model follows the transistor circuit. The enable holds its timing node at 0 V, the ramp starts as soon as the enable rises, and the output stays high for a reset pulse (td) after each trip. After a release the rising edges therefore come at R, R + T, R + 2T and so on, with T = R + td. The model uses td = 0.4 us, and a set of cases repeats the exact direct and swapped counts, each with an OSC2 edge 1 ns before and 1 ns after the close, at td = 0.3 and 0.6 us.

A monitor checks that SWAP rises on an OSC1 edge and that OSC2_EN falls exactly on the opening OSC1 edge and rises exactly on the falling edge of that pulse, once per swapped conversion. The testbench stops an oscillator at the direct close, on the SWAP edge, on the opening edge, inside the swapped window and at the swapped close, and every one of these conversions ends with DONE and ERR. It also pulses START with EN low and drops EN in the direct window, on the SWAP edge, inside the opening pulse and in the swapped pass. Each of these must leave the outputs cleared and the oscillators stopped, and start nothing when EN returns.

The limits given here (256 idle edges, saturation at 1023) were later replaced by the range
limits of the note on out-of-range sensors.
