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

On the extracted core
---------------------

With the core drawn, C0 rose to about 320 fF at typ (core bench, extracted layout: a slope of
6.88 LSB/pF between 2.2 and 6.8 pF against 8 for no offset) and the spread to 5.9% (0.8144
at fast and 0.9 V against 0.8652 at typ; ratio_gain, extracted layout). The layout script
placed each Metal4 riser in the first free column from the axis outwards, so a net whose
devices sit at the outer end of a row ran a Metal3 track across half the row in every channel
that it reached. The nodes of the pulse timer and the detector, which are driven by
sub-microampere currents or by minimum inverters, carried 30 to 63 fF each, and CD carried
62 fF of wiring beside its 15 fF MIM, so four fifths of the pulse no longer followed the MIM.

Each net of an oscillator now takes the free riser column nearest the middle of its pads, and
the risers of the slow nodes keep a wider gap to each other and to the nodes that switch at
the edge (the first attempt at this put VR and DX next to RST, and the pulse timer rang; see
the note on the pulse timer ringing). CD is now a 58 fF MIM emptied by a sink of six times
the timer diode (MNM, three fingers), so the wiring is a third of CD and the pulse is less
than half as long (152 ns at typ against 359 ns). A sink of eight times the diode made it
shorter still, but left
the 6.8 pF sensor at 0.97 mV after the pulse at fast and 0.9 V. With six, the sensor ends each
pulse at 0.05 mV at fast, 0.22 mV at fast and 0.9 V, and below 0.05 mV at typ and slow (the
core bench's 6.8 pF deck with the sensor node saved).

=======  ===============  ============
Net      Before (fF)      After (fF)
=======  ===============  ============
T1, T2   80.9, 84.8       64.2, 68.0
CD       62.5             30.2
DX       50.8             17.3
DY       41.6             16.3
DZ       55.6             24.3
RST      33.0             12.8
TX       30.8             17.1
TY       36.5             14.9
A, B     32.5, 34.0       27.3, 23.2
=======  ===============  ============

Wiring capacitance of OSC1's nets in the extraction (OSC2's twins agree within 4 fF).

This took C0 to about 220 fF at typ and the spread to 3.0% (ratio_gain, extracted layout;
the gains are in the README). To see what is left, the core bench's 2.2 pF deck was run with
the extracted capacitors of some nets taken out, and the change of the Cref-loaded period
(OSC2) converted to capacitance:

================================  ===========  ===================
Capacitors taken out              typ (fF)     fast, 0.9 V (fF)
================================  ===========  ===================
T2                                64.3         63.6
CREF                              50.1         48.7
A and B                           13.9         24.2
TX                                20.9         28.2
TY                                4.0          6.1
C                                 11.3         9.9
TS                                2.8          4.0
DX, DY, DZ and RST                20.1         23.0
CD                                7.6          9.2
================================  ===========  ===================

With the sink of eight times the diode, the core bench's slope at fast and 0.9 V gave a gain
3.7% below typ, and 2.3% below with the MIM at its typical value instead of bcs, so the MIM
corner against the fixed part of C0 makes up about 1.4%, and the transistors at fast, 0.9 V
and 70 C the rest. Two further trials on that layout did not help: an output stage of twice the
width (MP7 and MN7) left both periods within 0.1%, and a row order that put the detector's
loads next to its pair shortened TX and A by 2 to 5 fF but left the spread at fast and 0.9 V
at 3.7% (core bench, extracted layout, neither kept). What remains is
the fixed wiring on T and on CREF (about 65 and 50 fF), which the MIM corner moves against,
and the detector's and pulse logic's parasitics, whose delay grows at low supply.

Short source and drain strips
-----------------------------

Wide fingers now take their Metal2 over the lower tenth of source and drain only, the CX and
CREF risers keep apart and the T risers run on Metal5 (see the note on coupling). The wiring
of T1 and T2 fell from 64 and 68 fF to 56 and 59 fF, and that of CREF stayed at 50 fF. C0 at
typ fell from about 220 to 210 fF, but the spread did not move (ratio_gain, extracted layout,
commit f797b43):

================  ========  =======================
Corner, supply    Gain      Difference from typ
================  ========  =======================
typ, 1.2 V        0.9042    0
typ, 0.9 V        0.8954    -0.97%
typ, 1.32 V       0.9059    +0.19%
slow, 0.9 V       0.9023    -0.21%
slow, 1.32 V      0.9186    +1.59%
fast, 1.32 V      0.8913    -1.43%
fast, 0.9 V       0.8768    -3.04%
================  ========  =======================

What the goal needs
-------------------

The ratio gain is Cref/(Cref + C0), with Cref at its corner value. The MIM corner moves Cref
by 9.4% either way, while the part of C0 that is not MIM stays put, so that part alone moves
the gain by about C0/(Cref + C0) times 9.4%: 0.3% for the plan's 60 fF and 0.8% for 180 fF,
more where C0 grows (about 1.4% at fast and 0.9 V, the cap_typ run above). The supply and the
delays of the detector and the pulse logic need the rest of the 1%. In the drawn core the
wiring of T2 and of CREF alone is 59 and 50 fF, before the junctions and gates on the node and
the delay terms. With this floorplan, where T runs the height of the core from the swap matrix
past the charger and trim rows down to the detector, and CREF from the Cref array to the swap
matrix, the goal is out of reach. It needs a floorplan that gathers every device on T beside
the swap matrix and the Cref array, or a guard driven at T's own voltage around T's wiring,
and it stays open with its best figure.

The detector, on the schematic
------------------------------

Before the core is drawn again, the oscillator block bench (benches/osc_block.sp, one
oscillator with its trim leg and the swap matrix, periods at 2.0 and 7.0 pF) gives C0 and its
parts at the seven points of the gain rows. These runs were made outside the benches, with
gear and chgtol=1e-17 as the exploration options, each detector written as a SPICE subcircuit
in place of grucap_osc's; none of them is in the project. The present detector (NMOS pair at
3/7 VDDA, tail from NB, diode and cross-coupled PMOS loads at a ratio of 0.8, mirrored output)
gives, in fF:

==============  =====  =====  ========  ==========================
Point           C0     Pulse  Detector  Rest (wiring and junctions)
==============  =====  =====  ========  ==========================
typ, 1.2 V      102.9  29.2   19.2      54.6
typ, 0.9 V      116.0  35.0   28.2      52.8
typ, 1.32 V     100.7  27.9   17.3      55.5
slow, 0.9 V     113.5  35.2   21.0      57.3
slow, 1.32 V    96.9   26.1   14.1      56.7
fast, 1.32 V    105.3  28.6   19.7      57.1
fast, 0.9 V     135.5  35.3   32.9      67.3
==============  =====  =====  ========  ==========================

C0 spans 38.6 fF on the schematic, against the 10 fF that the architecture allows. The low
supply is the main term: the pulse lasts about as long at 0.9 V as at 1.2 V (126 against 132
ns at typ) while the trip level falls by a quarter, so its share of C0 grows by a fifth; the
detector's share grows by half at typ and by two thirds at fast. A detector that sees a ramp of
50 mV/us moves its internal nodes by the integral of a current that grows with the overdrive,
so its delay goes as the square root of the node capacitance and swing over the pair's
transconductance and the ramp's slope, and its share of C0 as the square root of UT over VDD
at a fixed ratio of tail to charging current.

Four PMOS-input detectors with their tails mirrored from PB, each at typ first (C0 in fF,
detector delay at 2 pF):

- a two-stage amplifier, 6u/1u pair with an NMOS mirror load, then an NMOS common-source stage
  with a PB-mirrored load: 175.5 fF, 300 ns. The pair's gates add some 50 fF to T, the mirror
  node has no regeneration, and the 6.8 pF sensor keeps 2.5 mV after the pulse.
- the present topology turned over, 3u/1u pair, diode and cross-coupled NMOS loads at 0.8:
  111.7 fF, 141 ns at typ, and 163.6 fF at fast and 0.9 V, a wider span than the NMOS pair's.
- the same with the cross-coupled loads at 1.5, a latch: 106.2 fF, 178 ns. The waveforms show
  A and B moving for 130 ns and crossing once T is 14 mV past VR, and TX stopping at 0.65 V, where the
  two output mirrors meet; the reset fires as TX passes the inverter's threshold.
- the latch with a PB-loaded NMOS on B and an inverter for TX: 119.3 fF, 155 ns, with the
  pulse longer (185 ns).

None beats the present detector at typ, and the one run at fast and 0.9 V drifts more. The
low-supply growth of the pulse's share does not depend on the detector. The attempts stay on
record here; the detector and the pulse timer are still to be designed for a C0 that holds
within 10 fF over the seven points.

A cluster at each timing node
-----------------------------

The core was drawn again so that T is short (see the core layout note): every device on T and
the whole trip detector sit in three rows right under the swap matrix, and the trim legs sum
their currents at CM, the source of the charger cascode, so that one cascode drain sits on T.
The wiring of T1 and T2 fell from 56.2 and 59.0 fF to 14.3 and 15.0 fF, that of A and B from
27.0 and 22.8 fF to 13.3 fF each and that of CD from 29.0 to 21.1 fF; CREF, most of which lies
in the Cref array, went from 50.1 to 46.2 fF (`signoff extract`). C0 at typ fell from about
213 to 147 fF, but the spread stayed at 3.0% (ratio_gain, extracted layout, `signoff sim
signoff/grucap.toml ratio_gain` on this core, the slow and 1.32 V point with the gear rerun
of the note on pad diode stalls). C0 is worked back as Cref (1 / gain - 1), with Cref at its
corner's area:

================  ========  ===================  ==============  ==============
Corner, supply    Gain      Difference from typ  C0 (fF)         C0 before (fF)
================  ========  ===================  ==============  ==============
typ, 1.2 V        0.9320    0                    146.7           213.0
typ, 0.9 V        0.9227    -1.00%               168.5           234.9
typ, 1.32 V       0.9332    +0.12%               144.0           208.9
slow, 0.9 V       0.9271    -0.53%               173.9           239.2
slow, 1.32 V      0.9448    +1.37%               129.1           195.8
fast, 1.32 V      0.9130    -2.04%               172.8           221.0
fast, 0.9 V       0.9040    -3.00%               192.4           254.6
================  ========  ===================  ==============  ==============

The floorplan took 65 to 67 fF out of C0 at six of the seven points, but only 48 fF at fast
and 1.32 V, so the span of C0 over the points (63 fF) is as wide as before (59 fF), and the
fixed part that is left (about 147 fF at typ) still moves the gain by about 0.7% against the
MIM corner. The core bench's 2.2 pF deck, run with the extracted capacitors of some of OSC2's
nets taken out, gives the share of their wiring in the Cref-loaded period, converted to
capacitance (core bench deck, extracted layout):

==================================  ===========  ===========  ==========  ===========
Capacitors taken out (fF)           typ          typ, 0.9 V   fast        fast, 0.9 V
==================================  ===========  ===========  ==========  ===========
A, B, C, TS, TX and TY              19.8         36.1         22.2        35.0
CD, DX, DY, DZ, RST and RN          4.2          2.0          6.8         15.2
==================================  ===========  ===========  ==========  ===========

The detector's wiring accounts for 16 fF of the growth at 0.9 V and the pulse logic's for
11 fF at fast and 0.9 V, but neither explains the 26 fF by which C0 at fast and 1.32 V exceeds
typ; that part has not been separated. CM, which now carries the trim legs, holds 152 fF of
wiring on the cascode's source. In the same runs the
Cref-loaded period rose by 1.6% at typ and 0.9 V and by 1.7% at slow and 1.32 V from the
2.2 pF deck to the 6.8 pF deck, whose windows lie later: the trip levels were still settling.

On the schematic, the oscillator block bench with the trim leg on CM gives (exploration
options as above, in fF):

==============  =====  =====  ========  ==========================
Point           C0     Pulse  Detector  Rest (wiring and junctions)
==============  =====  =====  ========  ==========================
typ, 1.2 V      100.0  29.2   19.2      51.6
typ, 0.9 V      113.0  34.9   23.6      54.5
typ, 1.32 V     97.8   27.9   17.3      52.7
fast, 1.32 V    104.2  28.5   19.7      56.0
fast, 0.9 V     132.5  35.2   32.9      64.4
==============  =====  =====  ========  ==========================

At slow and 1.32 V the bench's detector delay reads 0 ns, because the trip level in the
transient run is not yet the swept copy's, and the point is left out.

Pulse timers tried on the schematic
-----------------------------------

The pulse's share grows by a fifth at 0.9 V, because CD is filled by the detector's output for
as long as the trip lasts, not to a fixed level. Timers tried in a copy of the netlist
(oscillator block bench, exploration options), none kept:

- An SR latch set by the trip, with CD precharged and a switched sink from the timer mirror.
  With the switch at the sink's source, its gate kicked the mirror node TN by 67 mV, and the
  pulse share still grew at 0.9 V (68.5 to 75.5 fF). With the switch at the drain, CD emptied
  in 10 ns through the gate coupling. A reset-dominant latch had no DC solution in the
  benches' copy that holds T high.
- A set-dominant latch (TY a NOR of TX and HOLD, HOLD a NOR of TY, DY and the inverse of EN)
  holding a fill of CD from 0 V by the timer mirror's current up to the threshold of the
  timer inverter (0.38 VDDA). The pulse share held at 60.5, 60.6 and 60.4 fF at typ over
  1.2, 0.9 and 1.32 V, and C0 at 130.9, 137.8 and 130.1 fF there, 119.9 fF at slow and
  1.32 V, 125.5 fF at fast and 135.0 fF at fast and 0.9 V: a gain within -0.84% and +1.01%
  of typ on the schematic. It was drawn (DRC and LVS clean, 29146 um²), but ratio_gain on the
  extracted core failed at five of the seven points: at the 6.8 pF deck one oscillator's trip
  flipped the other's latch, so OSC1 fired with T1 at 0.465 V and OSC2 with T2 at 0.10 V.
  The same deck with a 2 ns step limit fired at the trip level, which is the flip of a
  bistable element in a long step that the note on false trips describes. The oscillator
  keeps CD as its only memory.
- Without a latch, a wider fill switch (MCH 4 um in two fingers) with 15 fF estimated on T and
  20 fF on CD: the pulse share still grew at 0.9 V (26.6 to 32.8 fF at typ), and C0 came to
  102.4 fF at typ and 114.7 fF at typ and 0.9 V. A sink of eight times the diode made the
  pulse too short again (0.68 to 1.63 mV left on the 6.8 pF sensor).

PMOS-input detectors with a tail mirrored from PB were also run with a ladder of seven rhigh
resistors of 203 um (4.2 MOhm, 0.29 uA at 1.2 V), which holds VR stiff. With cross-coupled
loads at 1.5 the detector gave C0 of 106.2 fF at typ, 149.7 fF at fast and 0.9 V and 119.5 fF
at slow; at 0.8, 111.7, 163.6 and 120.2 fF. A pair with a 750 nA tail and small loads held
the detector's share at 16.2 fF at typ and 25.1 fF at fast and 0.9 V, but left its pulse too
short (5.8 to 11.5 mV on the 6.8 pF sensor). With the diode ladder the PMOS pair's gate kicked
VR up by 17 mV (0.5256 V against 0.5088 V at DC, typ), which the ladder cannot take back
within a period. The rhigh ladder needs 1.42 mm of rhigh for each oscillator, more than the
core's area allows beside the Cref array. The NMOS detector and the diode ladder stay.

The goal stays open with its best figure, 3.0% on the extracted core (fast and 0.9 V). What is
left is a detector and pulse timer whose delays follow VT / I at every point, and a trip level
with a defined current; with 147 fF of fixed C0, the delays may drift by about 7 fF.
