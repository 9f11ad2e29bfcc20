Ratio gain spread over the corners and supplies
================================================

With the new oscillator the ratio gain still moved by up to 2% from typical. The first
whole-IP runs (ratio_gain, schematic, each combination of corner and supply) gave:

================  ========  ============================  ==============================
Corner, supply    Gain      Shared window (see below)     Difference from typ, shared
================  ========  ============================  ==============================
typ, 1.2 V        0.95005   0.94978                       0
typ, 0.9 V        0.95900   0.94648                       -0.35%
typ, 1.32 V       0.95064   0.95059                       +0.09%
slow, 0.9 V       0.95504   0.95036                       +0.06%
slow, 1.32 V      0.96820   0.95701                       +0.76%
fast, 1.32 V      0.94246   0.94284                       -0.73%
fast, 0.9 V       0.92918   0.93022                       -2.06%
================  ========  ============================  ==============================

The trip level VR comes from a ladder of seven PMOS diodes. Each diode holds VDDA / 7, far
below its threshold, so the ladder carries 0.24 nA at typ and 0.9 V, 12 pA at slow and
0.9 V, and 27 nA at fast and 1.32 V (DC operating point of the ladder alone). VR therefore
has an impedance of hundreds of megaohms. The MIM divider sets it close to its level as the
supply comes up, and the ladder takes the last few millivolts over hundreds of microseconds
(VR rose from 375 to 386 mV between 20 and 200 us in ratio_gain at typ and 0.9 V).

Cause
-----

Two separate things made up the spread.

- The bench measured Tx over OSC1's edges 1 to 5 and Tref over OSC2's edges 1 to 5. At
  6.8 pF these stretches lie 100 us apart, so a VR that is still settling moved Tref and Tx
  differently. A conversion counts both oscillators over one window, where such a drift
  cancels. The third column recomputes the gain from the same runs with Tref taken over
  OSC2's edges inside the Tx stretch.
- The rest is the offset C0 itself. The oscillator block bench gives C0 = 101.9 fF at typ
  (29.2 fF pulse, 14.8 fF detector delay, 57.9 fF junctions and wires), 114.5 fF at typ and
  0.9 V and 135.7 fF at fast and 0.9 V (34.8, 32.3 and 68.6 fF). At fast and 0.9 V the
  detector delay is 65 ns, 1.5% of the 2 pF period, and the 6.8 pF sensor keeps 1.73 mV at
  the end of the pulse, so both the delay and the junction terms grow at low supply.

Attempts
--------

1. The ratio_gain bench now takes Tref over the OSC2 edges inside the Tx stretch. This is
   the measurement fix, and it brings typ at 0.9 V and slow within 0.4%.
2. A switch on the detector's tail, opened with the oscillator's enable, cut the idle
   current from 1.87 to 0.37 uA at typ. But as the tail came on, the step on its drain
   kicked VR down by 6 mV through the pair, and the ladder took more than 50 us to bring it
   back (osc_block, typ, 0.9 V), so the first periods of every conversion moved. Removed.
3. A PMOS switch on top of the ladder, gated by PB, turned the ladder off with the bias. In a
   standby of 2 ms at slow VR fell to 315 mV, and 0.5 ms after EN rose it had only come back
   to 352 mV of its 386 mV (standby deck with EN raised again, slow, schematic). Removed.
4. A ladder of seven 1 MOhm rhigh resistors in place of the diodes (a copy of the netlist)
   was tried to make VR stiff. Typ agreed within 0.5% at every supply, but slow gave gains
   of 0.86 at 0.9 V and 0.93 at 1.32 V. It was not taken further.

The spread left is that of C0 at fast and 0.9 V. It needs a faster detector at low supply
and fewer junctions on T, and stands in the pending list with its figure.
