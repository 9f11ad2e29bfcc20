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
     - ratio_gain rows and the goal ratio_gain_spread_pct; C0 of each oscillator printed
       at each corner by the model bench
     - misses: 1.6 % between 1.2 and 0.9 V at typ; slow and fast not measured. C0 on the
       sensor path is 171 and 174 fF at typ, 229 and 226 fF at slow and 164 and 160 fF at
       fast (model, extracted layout)
   * - Two-sided quantization. With OSC2 free-running, its phase at the opening makes the
       count floor or floor + 1, and an endpoint fit of perfect circuits gives up to 1.8 LSB.
     - degrades inl_fast, model_agreement
     - Both oscillators start together at the direct opening. In the swapped pass OSC2 is
       held in reset for exactly the OSC1 pulse that opens the window, so both ramps start
       as that pulse ends, and the up-counter is preset to 1.
     - logic bench cases with exact counts, an OSC2 edge 1 ns either side of the close;
       inl_fast; model_agreement, whose model counts edges as the logic does
     - logic bench passes; inl_fast 0.12 LSB at typ and 0.62 LSB at fast; model_agreement
       0 LSB at typ, slow and fast (model_check, extracted layout)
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

Review of the first landing
---------------------------

The first landing was read from its sign-off run on a clean clone and from waveforms of the
analog macro. The state column names the run behind each figure.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 20 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - False trips at slow. With a 200 ns step limit the latch of OSC2 flipped in one 5.5 ns
       step with its inputs at rest, so OSC2 fired at 44% of its trip level.
     - voids every count
     - The latch and the starved detector are gone: a differential trip detector with an
       always-on tail, and a reset held as charge on the timer cap, so no node is without drive
       and nothing is bistable. Every bench that counts edges checks each one against its ramp.
     - osc_trip at slow with 200 and 50 ns; the edge check in convert, ratio_gain and trim,
       with its tests
     - convert, ratio_gain and trim ran with every edge at its trip level at typ, slow and
       fast (schematic run of the README); osc_trip at typ within 1.2% at 200 and 50 ns
   * - Slow and fast don't run: 'timestep too small' in the sensor's pad diode.
     - blocks every row at slow and fast
     - The supplies ramp from 0 V in 1 us. The mid-run stalls sat where the old detector
       switched, 95 to 96% of the trip level, and the pad diode was only the device that
       ngspice named, so the sensor model keeps the kit's ESD diodes.
     - convert and ratio_gain at every corner and supply
     - convert at every corner on the schematic and on the extracted core, ratio_gain at
       every corner and supply on the schematic, with no stall. On the extracted core the
       trapezoidal rule stalled once at a detector trip (slow, 1.32 V, 6.8 pF); a deck that
       stalls now runs again with gear and says so
   * - C0 is three times its budget and drifts: 185 to 228 fF, a gain spread of 3.0%.
     - blocks ratio_gain_spread_pct
     - The trip level is VR, 3/7 of VDDA from a PMOS diode ladder, so it scales with the
       supply. The detector is a pair on a 620 nA tail, under 1% of the 2 pF period. The pulse
       is a MIM fill emptied by a mirror of the charger, and lasts about 0.13 us at typ. The
       charger reaches T through a cascode, which takes its wide drain off T. On the drawn core
       every riser sits in the middle of its pads, and CD is a 58 fF MIM, twice its
       wiring.
     - osc_block prints C0 and its parts at each corner and supply; ratio_gain rows
     - C0 is 102 fF at typ (osc_block) and 97 to 136 fF over the crossings. The gain moves by
       up to 2.1% (fast, 0.9 V), so ratio_gain_spread_pct stays open. On the extracted core C0
       is about 210 fF at typ and the gain moves by up to 3.0% (fast, 0.9 V; ratio_gain,
       extracted layout), down from 320 fF and 5.9% before the risers moved. The wiring of
       T2 and CREF alone (59 and 50 fF) is most of the plan's 60 fF, so with this floorplan
       the goal is out of reach (failure note on the ratio gain spread)
   * - Mismatch has no margin: 0.29% after trim against 0.3%, 1.94% sigma before.
     - degrades mismatch_trimmed
     - The largest contributors were found with one group of devices in mismatch at a time:
       the detector's loads and pair, then its output mirrors and the charger. Those are
       larger now. The procedure tries the codes one LSB further towards the residual and keeps
       the closer pair, and prints the step that it measured.
     - trim bench over 30 seeds
     - 30 seeds: 1.20% sigma before trim, at most 0.23% after, codes 4 to 12 (trim,
       schematic)
   * - Coupling: one oscillator's reset moves the other's period by 0.24% sigma.
     - degrades fine mode and noise
     - The charger drives T through a cascode whose gate is local to each oscillator, and
       the detector and the pulse timer no longer hang on PB.
       On the extracted core the path was 3.7 fF between the T1 and T2 trunks, and a VDDA
       track between them in the shared rows shields them.
     - osc_coupling; core bench deck with parts of the extraction taken out
     - one OSC1 cycle moves by at most 0.037% with OSC2 running (osc_coupling, typ,
       schematic); on the extracted core a period with a reset of the other oscillator was
       0.27% longer, and 0.026% with the shield (failure note on coupling, typ, extracted
       layout). With the risers in the middle of their pads it was 0.12% longer at typ and
       0.3% at fast. Short source and drain strips on wide fingers, CX and CREF risers kept
       apart and the T risers on Metal5 bring it to 0 to 0.20% at fast and -0.16 to +0.18%
       at typ, where the other periods scatter by 0.06% (long core bench decks, extracted
       layout). The count at the close of a window moves by 0.002 LSB. Open in
       signoff/pending
   * - Standby current is read 5 to 7.9 us after a `uic` start, with every node still
       settling: 667 nA at typ with EN low.
     - hides the standby figure
     - The standby bench holds EN low for 3 ms and reads two windows that must agree within
       1%. M2 of the bias is opened with EN, and the new oscillator has no floating TX. Switches on the detector's tail and on the trip ladder were tried and undone,
       because VR then took tens of microseconds (tail) or milliseconds (ladder) to settle.
       A tail switch on the extracted core cut the idle current to 371 nA with EN high and
       4.6 nA with EN low at typ, but mismatch_trimmed then missed its row (0.308%), so it is
       undone too (failure note on standby current).
     - standby bench at every corner
     - settled at every corner: 19.2 nA at typ, 1.07 nA at slow, 366 nA at fast (standby,
       extracted layout). The tails' leakage and the ladders' few nA remain, so the row stays
       open
   * - The start-up reference comes from an operating point that converged only by the
       transient fallback.
     - may hide a dead bias
     - The reference copy starts near its working point in the same transient, and the run
       fails unless its last 50 us move by less than 0.1%.
     - startup bench
     - Iref settles to 95.22 nA at typ, start-up within 15.8 us at every corner (startup,
       schematic)
   * - SWAPPED changes with DONE, so a read on the DONE edge can be wrong.
     - wrong result for a system that samples on DONE
     - N, SWAPPED and ERR no longer pass through DONE, and settle at least one oscillator
       period before it rises. convert reads them on the DONE edge.
     - logic bench cases on every conversion and a swapped 1.0 pF case; convert
     - logic bench passes (78 cases)
   * - Out-of-range sensors report late or not at all: a short ends after 15.4 ms, and a
       958 us period ends with N = 1022 and no ERR.
     - a system's time-out fires first
     - The direct count stops at 4M + 4 and the swapped one at 3M + 1, both with ERR, and the
       stopped-oscillator limits are shorter. A short ends after 1.05 ms in fast mode.
     - logic bench cases; the shorted-sensor transistor run
     - the logic bench ends a short in fast mode after 1.05 ms with ERR; on transistors a
       shorted sensor ends with DONE and ERR 738 us after START (shorted, typ, extracted
       layout)
   * - START 0.5 ns after DONE gives a 0.5 ns pulse on the enables, and the next conversion
       reads N = 51 instead of 53 with no ERR. reached_m decodes the OSC2 counter straight into
       OSC1's next state.
     - wrong code with no ERR
     - START arms on its rising edge and the conversion starts on its falling edge, with a
       least START width of 1 us. OSC1 reads a single bit that OSC2 sets at the acknowledge.
     - logic bench cases: START 0.5 ns after and before DONE, and after a 20 ns reset
     - logic bench passes; the testbench against the old logic failed 51 of 74 cases
   * - CI takes 42 to 46 minutes against the aim of 30.
     - slows every landing
     - ratio_gain stops each run after the edges it needs. trim takes its mid-scale run as
       the pick when it picks mid-scale, skips the neighbouring codes when the residual is
       within half of the step measured on the part, and ends its later runs after the edges
       they need. The two sign-off configurations run side by side in `make check`, each
       bench runs two ngspice at a time, and the whole IP takes half as many jobs as there
       are cores and the drawn core a quarter, so that no bench times out under the load.
       With the core drawn in, CI took over two hours: each oscillator edge costs some 900
       time points, and the runs were fixed in time for the slowest corner. Now every run
       of ratio_gain, core and trim ends at the edges that its figures need (edge counters
       in the deck), trim holds CX at VSS and measures each state in its own run over four
       cycles, and every simulation uses trap with chgtol=1e-16 (now 1e-15), which gives the same
       periods in about half the time points.
     - the CI run, whose log ends with its time; the failure note on CI time
     - trim ran 66 simulations for 30 seeds where it ran 90 (trim, schematic run of the
       README). On the extracted core at typ, trim of two seeds went from 15.6 to 1.6
       minutes, ratio_gain at 1.2 V from 15 to 2.6 and core from 25 to 2.6 (signoff sim,
       failure note on CI time). CI on a clean clone took 1746 s at commit 80df342, 1374 s
       at commit 3474dea and 1567 s at commit d063304, as .ci/run prints it. With the larger
       pulse timer it took 1834 s at commit a0dfdfd, with the three convert runs at 814 to
       839 s each, and then 1729 s at commit 42cb36b and 1588 s at commit f797b43, under the
       aim. With the model, model_check and the pulse_sink fault it took 3215 s at commit
       d234ed1 (rows 2313 s, faults 888 s) and 3128 s at commit cfa5cc0, over the aim of 40 minutes: model_check repeats
       convert's conversions at every corner and the fault runs it again (failure note on CI
       time). With chgtol=1e-15 it took 3296 s at commit 0c056e6, and with model_check
       converting without the aborted conversion and the whole IP on as many jobs as cores,
       3010 s at commit e27b261 and 2909 s at commit 3308933; still over 40 minutes, and open. A merged netlist of the core
       took it to 2170 s but moved trim's untrimmed mismatch from about 1.0 to 1.4%, and was
       withdrawn. On the cluster floorplan with the coupling bench it took 3127 s at commit
       0914c61, and 3794 to 5360 s on later clean clones that ran the same decks to the same
       figures
   * - `make typ` reads 4.6498 pF for 4.7 pF and does not say that the reading carries C0's
       gain error.
     - misleads a user
     - The one bench prints N, M, SWAPPED, the code in LSB, the ratio that it stands for and
       Cref times that ratio, with a line saying that the estimate carries C0's gain error.
     - one bench
     - 4.7 pF at typ reads code 38, ratio 2.375, 4.78 pF for Cx + Cpad with C0's gain error
       stated (one, typ, schematic)

Review of the model, the logic flow and the datasheet
-----------------------------------------------------

Read from the model, model_check, flow and logic_path runs of `signoff sim` at each corner
and from the block runs' waveforms and spectra.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 20 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - The kit's Liberty ends at 1.08 V while the IP runs down to 0.9 V, so the flow's slack
       says nothing about the logic below 1.08 V.
     - could hide a logic failure at low supply
     - The worst domain path of the routed logic (from the flow's STA) is simulated on the
       kit's cell netlists at each corner, slow being ss, 0.9 V, 0 C, against the 100 ns
       half period of the fastest clock; the flow bench checks that this path is still the
       worst one.
     - logic_path bench at typ, slow and fast; logic_path_current row of the flow bench
     - 2.92 ns at slow, a margin of 97.08 ns (logic_path, kit cell netlists)
   * - A model that takes the two oscillators' noise as independent counts the bias noise,
       which at typ is most of a charger's noise at 100 Hz, in full; yet both chargers share
       the bias, so it moves both periods alike and largely cancels in the ratio.
     - overstates noise_fine; a fault of the bias alone would seem worse than it is
     - The leaf runs a second charger on the same bias. The noise of the difference of the two
       currents holds each charger's own noise twice; the rest of one charger's noise is the
       bias's, which the model cancels in the ratio except for the difference of the two
       oscillators' ramp shares of their periods.
     - model bench, noise_fine, the own and shared charger densities that it prints; model
       tests of the shared noise worked by hand
     - noise_fine 0.96 fF at typ with both taken as independent, 0.69 fF with the bias
       noise shared; 1.71 fF at slow and 0.71 fF at fast (model, extracted layout and leaf
       schematic)
   * - A resistor model that is silent in .noise would leave the bias noise out of the
       charger's spectrum.
     - understates noise_fine
     - The model bench runs the bias resistor alone and stops unless its .noise gives
       between 0.8 and 1.25 times 4kTR.
     - model bench, rhigh_noise_ratio
     - 1.0002 at typ (model)
   * - At slow the detector's cross-coupled loads leave a few mV of hysteresis and no
       balanced point, so .noise at the trip level linearises a latch.
     - voids the detector's noise
     - The detector's noise is taken on its low branch just below the trip, where its output
       is at a tenth of VDDA and the pair still has gain, and kept as its output noise over
       its low-frequency gain; the bench stops if the operating point is off that branch or
       the charger's operating point differs from its running current by over 1%.
     - model bench, tx_op_v and the charger current checks in every leaf run
     - runs at typ, slow and fast (model)


Review of the drawn core's offset
---------------------------------

Read from the netlists and the extraction of the core, where T ran the height of the core, and
from the ratio_gain runs on it. C0 was about 210 fF at typ, the gain spread 3.04%.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 20 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - Wiring on T and CREF. T2 carried 59 fF of wiring and CREF 50 fF, fixed capacitance
       that the MIM corner moves against, where the architecture allows 60 fF of C0 that does
       not follow the MIM.
     - blocks ratio_gain_spread_pct
     - Every device on T and the whole trip detector sit in a cluster under the swap matrix,
       and only quiet nodes (CM, VCP and the bias) run down to the charger rows. The Cref
       array was left as drawn.
     - `signoff extract` of the drawn core; ratio_gain at the seven points
     - T1 and T2 14.3 and 15.0 fF against an aim of 15 fF; CREF 46.2 fF against 25 fF,
       open (cref_wiring); C0 about 147 fF at typ (ratio_gain, extracted layout)
   * - The swap PMOS. Its 4 um halves put 9.7 fF on T, while below the trip level the NMOS
       carries most of the current.
     - adds to the fixed C0
     - Not resized. At slow and 0.9 V the switch already reaches 253 kOhm at mid-rail with
       both halves (swap_ron_slow), and a narrower PMOS would raise that.
     - swap_ron at the crossings
     - open
   * - Trim legs on T. Four trim-leg drains sat on T, 2.5 fF, with a drain voltage that
       followed the ramp.
     - adds to C0; trim step moves with T
     - The legs sum their currents at CM, the charger cascode's source, so one cascode drain
       is on T and the legs see the cascode's VDS.
     - LVS of the drawn core; osc_block trim_lsb_pct; trim over 30 seeds
     - done; trim step 0.433% at typ (osc_block, schematic); mismatch_trimmed 0.208% worst of
       30 seeds (trim, extracted layout)
   * - Detector headroom and tail spread. The NMOS pair at 3/7 VDDA leaves 89 mV on its tail
       at slow and 0.9 V, and its tail carries 390 to 846 nA over the corners, so the
       detector's delay, and with it C0, drifts by about 70 fF.
     - blocks ratio_gain_spread_pct and c0_budget
     - PMOS-input pairs with a tail from PB and three pulse timers were run on the schematic
       at the seven points. None held C0 within 10 fF and still drew or simulated soundly;
       a set-dominant latch in the timer held the pulse's share within 0.2 fF over the supply
       at typ, but flipped in long ngspice steps on the extracted core. The NMOS detector
       stays.
     - osc_block at the seven points (exploration copies); ratio_gain, extracted layout
     - open: gain within -3.00% and +1.37% of typ (ratio_gain, extracted layout)
   * - VR drive. The trip ladder carries 12 pA at slow and 0.9 V, so VR settles over
       milliseconds and the periods at slow drift by 0.17% a cycle.
     - moves periods within a conversion; blocks a switched detector tail
     - A ladder of rhigh resistors with a defined current (4.2 MOhm, 0.29 uA at 1.2 V) was run
       on the schematic. It needs 1.42 mm of rhigh for each oscillator, which the core's area
       does not hold.
     - osc_block with the rhigh ladder (exploration copy); ratio_gain
     - open (slow_period_drift); the Cref-loaded period still rises by 1.7% between the
       2.2 and 6.8 pF decks at slow and 1.32 V (ratio_gain, extracted layout)
   * - Standby. With EN high the detector tails draw 1870 nA at typ, and with EN low the
       tails leak and the ladders draw 19.2 nA at typ and 366 nA at fast.
     - idle current above the bias alone
     - Gating the tail needs a stiff VR, which waits for the ladder above.
     - standby at typ, slow and fast
     - open (idle_en_high, idle_en_low); EN high 1870, 1113 and 3336 nA, EN low 19.2, 1.07
       and 366 nA at typ, slow and fast (standby, extracted layout)
   * - Coupling. A Cref-loaded period that holds a reset of the other oscillator was up to
       0.20% longer at fast, through the open swap switches (3.5 fF) and T1 crossing PB
       (2.9 fF).
     - a single period moves; the count at a window's close moves by 0.002 LSB
     - T1 and T2 cross no bias track in the cluster floorplan (no capacitance to PB or NB in
       the extraction). A command bench measures the shift on every extracted core, and its
       row osc_coupling holds it at 0.1%.
     - coupling at typ, slow and fast, extracted layout; its deck at fast with the swap
       matrix's 3.9 fF between the two oscillators moved to VSS
     - open (osc_coupling): 0.323% at fast, 0.201% at typ, 0.195% at slow; 0.121% at fast
       with the 3.9 fF moved, so the open swap switches are the path left
   * - Trim reading. With TRIM1's LSB set, OSC1 on the drawn core runs long for several
       periods after each enable.
     - misleads trim
     - Stated in the datasheet's Trim section; circuit unchanged.
     - whole IP at typ, extracted core
     - documented; no CI bench
