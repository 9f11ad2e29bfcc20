Results change on the DONE edge
===============================

The first control logic drove SWAPPED as DONE & swapped & swap_due and ERR as DONE and its
flags, so both changed in the same instant as DONE. A reader that samples the result on the
rising edge of DONE then lands on the edge of SWAPPED and ERR, and a swapped 1.0 pF conversion
can be read as a direct one.

Cause
-----

The outputs were gated by DONE to keep them low during a conversion. The OSC2 domain also
raised DONE (through fin2) on the same edge that gave N its last count, and OSC1 raised ERR
after a time-out on the edge that ended the conversion.

Fix
---

N, SWAPPED and ERR are no longer gated by DONE. Each flag is set at least one oscillator period
before the ticket goes back:

.. list-table::
   :header-rows: 1

   * - End of the conversion
     - Last change of the result
     - DONE
   * - OSC1 after the acknowledge
     - N, swap_due and short2 at the acknowledge, SWAPPED at the swap decision
     - third OSC1 edge after the acknowledge
   * - OSC1 time-out
     - err1 on one OSC1 edge
     - the next OSC1 edge
   * - OSC2 at a count limit or after 32 idle edges
     - N and ended2 on one OSC2 edge
     - the next OSC2 edge

Between START and the first edges of the two domains the outputs can still show the previous
result, so they are only valid while DONE is high. The logic bench now checks, in every
conversion, that N, SWAPPED and ERR settled at least one period of the fastest oscillator of the
case before DONE rose. A swapped 1.0 pF conversion (swapped_before_done) shows SWAPPED rising
300 us before DONE (logic bench, RTL in Icarus).
