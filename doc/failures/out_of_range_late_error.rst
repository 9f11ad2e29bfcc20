Out-of-range sensors end late or with no ERR
============================================

The first control logic ended a conversion with ERR only when N saturated at 1023 or when an
oscillator stopped. In fast mode a shorted sensor took 15.4 ms to end, and an OSC1 period of
958 us (Cx about 64 Cref) ended after 18.2 ms with N = 1022 and no ERR, although no legal sensor
gives that code. A system that sets its time-out from the conversion time gives up first, and
its retry START is ignored while the logic is still busy.

Cause
-----

The up-counter ran to 1022 before OSC2 gave up on OSC1, which at a Cref period of 15 us is
about 15 ms. The limits for a stopped oscillator were set for the same range: OSC1 waited 63 of
its edges for the acknowledge and OSC2 waited 256 of its edges for OSC1.

Fix
---

The up-counter now stops at the range of its pass and raises ERR:

.. list-table::
   :header-rows: 1

   * - Pass
     - Legal counts (grucap architecture, Budgets)
     - Limit, ends with ERR
     - fast / fine
   * - direct
     - up to 4M
     - 4M + 4
     - 68 / 260
   * - swapped
     - up to 2M, open sensor 5M to 7M
     - 3M + 1
     - 49 / 193

The longest legal conversion is M + 3 periods of the largest sensor, and at the largest legal
ratio of 4 that is 4M + 12 Cref periods. The direct limit ends the conversion two OSC2 edges after
the 4M + 4th, so within 4M + 6 Cref periods. At a Cref period of 15 us that is 1.05 ms in fast
mode, against 1.14 ms for the longest legal conversion. Note that at the typical ratio of about
3.3 the longest legal conversion is shorter (about 63 Cref periods in fast mode), so the limit
only meets the longest legal conversion of the corner at the budget's ratio of 4.

An open sensor leaves only the pad and the oscillator offset on OSC1, so the conversion swaps
and the swapped count reaches 3M + 1 well before the window closes. It ends with ERR, SWAPPED high
and N = 3M + 1, which no legal sensor gives.

The limits for a stopped oscillator were shortened to match. OSC1 waits 31 of its edges for the
acknowledge in the direct pass and 7 in the swapped pass, where OSC2 carries the smaller Cx. An
OSC2 that has not run at all by the direct close is taken as stopped at once, so a reference
that never starts ends after M + 2 OSC1 periods (1.26 ms at a 70 us period). A reference that
stops part-way through the direct window still takes M + 32 OSC1 periods (3.36 ms at 70 us).
OSC2 waits 32 of its edges for OSC1 after an acknowledge. With the counts now bounded, N never
exceeds 260, so N[9] stays low and saturation at 1023 no longer occurs.

Testbench
---------

The logic bench converts past each limit in both modes (over_range_fast, over_range_fine, and
at a 12 us Cref period), right at them (direct_largest_legal, swapped_at_limit) and with an open
sensor in both modes, and checks that each out-of-range conversion ends within (M + 3) 4 Cref
periods. A first version of swapped_at_limit put an OSC2 edge exactly on the OSC1 edge that
closes the window, which makes the count a simulator race, so its Cx period is 5.01 us.
