Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation. Each
finding below names the failing case, how much it mattered, the fix that the design
carries and the test or run that covers it. The state column gives the figure of the last
sign-off run on the schematic (all leaves on transistors, before the core is drawn).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 20 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - Conversion time. An 85 us period at 6.8 pF over 18 periods gives 1.53 ms, and the
       close-and-acknowledge handshake adds two to three OSC1 edges.
     - blocks conv_time
     - The direct window opens when both oscillators leave reset. A conversion is budgeted
       as M + 3 periods, so the 6.8 pF period is at most 70 us at every corner and supply.
     - convert.tconv68_us at every corner; oscillator block bench at ss, 1.32 V, 0 C
     - 759 us at typ, 442 us at fast; slow not measured (ngspice stall); about 68 us at
       ss, 1.32 V, 0 C
   * - Ratio gain against the MIM corner. A fixed C0 of 150 fF moves the gain by -0.76% at
       bcs, and -1.51% with 15 fF of drift.
     - blocks ratio_gain_spread_pct
     - The part of C0 that does not follow the MIM corner is at most 60 fF and drifts by at
       most 10 fF. The reset pulse is short or timed by a MIM ramp.
     - ratio_gain rows and the goal ratio_gain_spread_pct
     - misses: 1.6 % between 1.2 and 0.9 V at typ; slow and fast not measured
   * - Two-sided quantization. With OSC2 free-running, its phase at the opening makes the
       count floor or floor + 1, and an endpoint fit of perfect circuits gives up to 1.8 LSB.
     - degrades inl_fast, model_agreement
     - Both oscillators start together at the direct opening. In the swapped pass OSC2 is
       held in reset for exactly the OSC1 pulse that opens the window, so both ramps start
       as that pulse ends, and the up-counter is preset to 1.
     - logic bench cases with exact counts, an OSC2 edge 1 ns either side of the close;
       inl_fast
     - logic bench passes; inl_fast 0.12 LSB at typ and 0.62 LSB at fast
   * - Trim range. At 0.3% per LSB the range is only 3 sigma of the untrimmed budget.
     - degrades mismatch_trimmed
     - 0.40 to 0.45% per LSB, a range of 6 to 6.75% and a residual of at most 0.23%.
     - trim bench, mismatch_trimmed and mismatch_untrimmed over 30 seeds
     - 0.29 % worst after trim; 1.94 % sigma before trim misses the plan's 1.5 %
   * - A shorted sensor hangs the logic, because the window opened only on an OSC1 edge.
     - blocks the rule that no input hangs the logic
     - The direct window opens at the release, OSC2 counts from the start and saturates at
       1023, and the OSC2 domain raises DONE and ERR.
     - logic bench cases: short in the direct state, short after the swap, open sensor,
       oversized sensor in fine mode
     - logic bench passes; the transistor run with CX shorted is not run yet
   * - Stale counters in the swapped pass give N = 35 at 1.0 pF instead of a code of 10.3.
     - blocks inl_fast below about 1.75 pF
     - Every pass reloads M and presets the up-counter in its own domain.
     - logic bench swapped conversions; convert at 1.0 pF
     - logic bench passes; 1.0 pF gives 10.24 LSB at typ
   * - The trim procedure cannot reach the swapped state with a sensor of 2.2 pF or more.
     - blocks the trim procedure on a fitted part
     - TEST_SWAP sets the swap matrix while TEST_EN runs both oscillators to the test pins.
     - trim bench, which runs the procedure through TEST_EN and TEST_SWAP with 4.7 pF fitted
     - trim bench runs

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 20 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - EN rises on a settled supply. A start-up circuit triggered only by the supply ramp
       leaves the bias in its zero-current state, and no bench raised EN on a live supply.
     - blocks every conversion in normal use
     - The start-up circuit acts on the level of the bias nodes, not on the supply's edge.
     - startup bench: a run with VDDA settled and EN high, low and high again
     - 13.8 us at typ, 16.1 us at slow, 8.2 us at fast
   * - A bias that never starts passes bias_startup, because its settled value is leakage.
     - hides a dead bias
     - The settled Iref comes from a separate run in the working state, and the ramped run
       must reach it within 2%.
     - startup bench; the planted fault startup_gate
     - the planted fault makes the bench read 1e6 us
   * - One OSC_EN cannot hold OSC2 in reset while OSC1 runs for the swap.
     - blocks the swapped pass or adds up to 1.8 LSB of quantization
     - OSC_EN is split into OSC1_EN and OSC2_EN, in the logic, the core's pins and the
       diagram. OSC2 runs on Cx until the window opens, so a stopped OSC1 cannot hang the
       logic, and it is held only for the opening OSC1 pulse.
     - logic bench swapped cases; convert at 1.0 pF
     - logic bench passes; convert swaps correctly at 1.0 pF
   * - A START soon after DONE or RST_N begins with a charged Cx, so the first period is
       short by up to a third and N loses a count with no ERR.
     - degrades inl_fast
     - A least gap of 1 us from DONE or the fall of RST_N to the next START is specified in
       the pin table.
     - every convert run follows a conversion that RST_N ended, with START 1 us later
     - run in every convert conversion; the gap after DONE is not run on its own
