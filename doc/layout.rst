Core layout
===========

The core is drawn by a Magic Tcl script, layout/grucap_core.tcl, from the kit's own PCells.
`make layout` runs it and writes build/layout/grucap_core.gds, together with the schematic
netlist that LVS compares against (the core's SPICE level and its four leaves, without the
cparasitic wire loads that the drawn wires replace). The sizes that follow the oscillator
design are Tcl variables at the top of the script, and each oscillator device is one entry
in a table of rows near its end (the timing node's cluster in detector_rows, the rest in
osc_rows), so a new oscillator size is a one-word edit. The layout
follows the final grucap_osc schematic (2 um / 1.5 um detector pair, 0.3 um / 1.2 um loads,
the longer output mirror, the 32-unit detector tail, and the 6.2 um timer cap with its
three-finger sink).

.. figure:: grucap_core_layout.png

   The drawn core from `make layout` (drawn layout, not extracted), 98.7 x 301.5 um, drawn by
   doc/layout_figure.py (`make layout_figure`). From the top: the Cref array, the swap
   matrix, the timing node's cluster, the rest of both oscillators, the trim rows and the
   charger rows.

Floorplan
---------

Everything is mirrored about the core's vertical axis, OSC1 and its T1 node on the left and
OSC2 with T2 on the right. From the top down:

- Cref is 4 x 4 cap_cmim units of 9.1 um at a 10.5 um pitch inside a ring of 20 dummies.
  The bottom plates share one Metal5 sheet on VSS. A TopMetal1 sheet joins the 16 inner top
  plates, and the dummies' top plates reach a TopMetal1 frame that drops to the Metal5 sheet
  through TopVia1. The dummy ring leaves no TopMetal1 gap wide enough for CREF, so CREF
  leaves the sheet on TopMetal2 over the bottom dummies.
- The swap matrix sits on the axis, NMOS row over PMOS row. The four switches are placed
  symmetrically and the SWAP inverter sits at the right end of each row.
- Right under the swap matrix, each timing node has its own cluster of three rows, OSC1's
  left of the axis under its T1 switches and OSC2's mirrored on the right. It holds every
  device on T (the charger cascode MCC, the reset switch MR and the detector input MN1) and
  the rest of the trip detector, so T1 and T2 reach only the two swap rows and the first two
  cluster rows. The detector tail, the one cluster row on NB, comes last, and no T track or
  riser meets a PB or NB track.
- The rest of each oscillator follows in five rows, listed below with the cluster. Each row
  of OSC2 is the mirror image of the same row of OSC1, so the detector pairs, the pulse
  timers and the reset switches of both oscillators sit at the same distance from the axis.
- The trim legs follow in four rows of eight units, each unit of one leg facing the same unit
  of the other leg across the axis. The spare slot on each side holds MCB, which has the
  same 10 um length. Each leg sums its current at CM, the source of the charger cascode.
- The chargers (MC, 28 fingers of 1 um / 10 um) and the pulse-timer sources (MT, 8 such
  fingers) are split into two-finger parts, placed in rows of four as ABBA and BAAB, so each
  pair shares one centroid on the axis. LVS merges the parts back into one device. Only
  quiet nodes run from here up to the cluster: CM, VCP and the bias.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices of each oscillator
   * - cluster 1
     - the detector pair MN1 and MN2 side by side, the output mirror MN8 and MN7, and the
       reset switch MR next to the axis
   * - cluster 2
     - the charger cascode MCC next to the axis, the detector loads MP3 to MP6, the output
       mirrors MP7 and MP8, and on the outer side the enable and output stages and the
       detector and timer inverter PMOS
   * - cluster 3
     - the detector tail MTL as four parts of two 4 um / 4 um fingers
   * - 1
     - the cascode decoupling MCK and the VR ladder (MV1 to MV7, 1.6 um apart because each
       well sits on its own source)
   * - 2
     - the three MIM capacitors CVT, CVB and CD
   * - 3
     - the timer mirror's diode MND and the trim NANDs
   * - 4
     - the timer sink MNM, the timer and detector inverters, the reset latch NMOS, the output
       stage NMOS and MCN
   * - 5
     - the timer inverter PMOS, the reset latch PMOS, the trim switches and the NAND PMOS

Routing
-------

Every transistor has its own guard ring and is contacted on top only, so its gate leaves
upwards and its source, drain and ring leave downwards, all on Metal2. Each row has a
channel above it for gates and one below for the rest. A net takes one Metal3 track in every
channel it reaches, and one Metal4 riser joins its tracks. A shared net takes the first free
column from the axis outwards. A net of one oscillator takes the free column nearest the
middle of its pads, and its twin in the other oscillator takes the mirrored column. Risers of
the slow nodes (T, VR, the detector's A, B and TX, and CD and DX of the pulse timer) keep a
gap of 1.5 um to each other and to every riser that switches at the edge, where other risers
sit 0.6 um apart. In every
channel that T1 or T2 reaches, the timing node takes the first track with one track below
it, so both trunks have the same neighbours, and its riser takes its column before any other
net of the oscillator. Where both T1 and T2 run along one row of devices, the track between
them is VDDA's, which shields one timing node from the other's reset. In the swap matrix every pair of T1, T2, CX and CREF couples one
oscillator's reset into the other's load in one of the two states, so there T1 and T2 take the
first two tracks and CX and CREF the fifth and seventh, with a supply track between them. CX
and CREF are each a kind of their own for the riser gap, which keeps their Metal4 risers
1.5 um apart (side by side they coupled 1.9 fF). The risers of T1 and T2 run on Metal5, one
layer further from the tracks that they cross. SWAP and SWAP_B rise right of the axis, away
from CREF's riser; beside it they put 6.2 fF on CREF. MIM plates are brought to Metal2 pads
through via stacks above and below each capacitor.

Fingers of 1 um and wider take their Metal2 over the lower tenth of the source and drain
only, and their pads sit there. A Metal2 strip the length of the finger, as the PCell draws
by default, raised the coupling between source and drain by about 60%: across an open swap switch that
coupling carries one oscillator's reset into the other's load. With short strips the T1 to
CREF and T2 to CX couplings fell from 2.4 and 2.7 fF to 1.5 and 1.8 fF, and the wiring of T1
and T2 from 64 and 68 fF to 56 and 59 fF.

PMOS in a row with a 0.8 um gap share one drawn NWell, and the two cluster PMOS rows that
meet on the axis share theirs across it. The VR ladder keeps a 1.6 um gap, because each of
its wells is tied to its own source.

Ports
-----

Every port is labelled on one of its Metal3 tracks in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDDA, VSS
     - supply and ground; VSS also holds the Cref bottom plates
   * - PB, NB
     - bias from grucap_bias
   * - OSC1_EN, OSC2_EN, SWAP
     - oscillator enables and the swap control
   * - TRIM1_3 to TRIM1_0, TRIM2_3 to TRIM2_0
     - trim codes
   * - CX
     - sensor terminal
   * - OSC1, OSC2
     - oscillator outputs

Results
-------

DRC, LVS, the area, the planted fault and inl_core below come from `signoff run
signoff/grucap_core.toml` on this layout (commit af0deec with the gear rerun of commit
2d943db). The core bench runs the extracted layout, one ngspice run for each load, and checks
that every oscillator edge comes at its trip level.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Source
   * - DRC, kit KLayout deck
     - no violation
     - drawn layout
   * - LVS against the schematic
     - match
     - drawn layout
   * - grucap_core.area_um2
     - 29753 um² (budget 30000 um²)
     - drawn layout
   * - inl_core at typ, slow and fast (at most 1.5 LSB)
     - 0.015, 0.081 and 0.170 LSB
     - core bench, extracted layout
   * - osc_coupling, the move of a Cref-loaded period that holds a reset (at most 0.1%)
     - 0.201, 0.195 and 0.323% at typ, slow and fast, open
     - coupling, extracted layout
   * - planted fault cref_via (CREF wire without its TopVia1)
     - caught by LVS
     - drawn layout

The extraction (`signoff extract`) gives T1 14.3 fF and T2 15.0 fF of wiring capacitance,
where the schematic estimated 13 fF; with T running the height of the core past the charger
and trim rows they carried 56.2 and 59.0 fF. T1 and T2 couple 0.02 fF to each other and
nothing to PB or NB, where T1 coupled 2.9 fF to PB before. Most of what is left is the swap
matrix: about 6 fF to the guard rings and VSS, 2.7 fF to VDDA and 1.5 to 1.8 fF each to CX
and CREF. CREF carries 46.2 fF, nearly all of it (39 fF to VSS) in the Cref array, where the
TopMetal1 sheet lies over the Metal5 bottom plates between the units; the floorplan leaves
the array as it was. CM, now the summing node of the charger and the trim leg, runs from
the charger rows up to MCC and carries 152.5 and 144.5 fF.

Inside the rest of the two oscillators, every net agrees with its twin within 0.3 fF, except
the charger and timer nodes CS and TN of the shared common-centroid rows (within 3 fF). The
slow nodes of OSC1 carry 10 to 32 fF (CD 21.1, A 13.3, B 13.3, C 9.7, TX 17.0 and VR 31.7
fF); before the cluster they carried 14 to 30 fF (CD 29.0, A 27.0, B 22.8, TX 16.9 and
VR 29.9 fF). RST, which now reaches from the reset latch up to MR in the cluster, carries
37.2 fF against 12.8 fF before. With the risers packed from the axis outwards instead of in
the middle of their pads, the slow nodes carried 30 to 63 fF, which doubled C0 (see the
failure note on the ratio gain spread).

On this extracted core the whole IP converts at typical with an INL of 0.38 LSB, an error of
2.41 LSB at 4.7 pF, 618 us at 6.8 pF and 2.61 uW at 4.7 pF (convert, typ, extracted layout,
from `signoff run signoff/grucap.toml` at the same commits). Its codes at 1.0, 2.2, 4.7 and
6.8 pF are 9.85, 19, 37 and 53 LSB, against 10.24, 18, 36 and 51 on the previous floorplan.

At slow, the Cx-loaded period of the core bench still grows by about 0.16% a cycle over the
cycles that it measures (26.04 to 26.20 us at 4.7 pF), and the Cref-loaded one by about 0.05%
a cycle (12.16 to 12.22 us). On the previous floorplan, in ratio_gain at slow and 1.32 V, both
trip levels rose by 16 to 25 mV over the first 280 us (6.8 pF deck with VR saved), so VR is
still settling there. It has not been separated
from the 0.081 LSB of inl_core at slow yet. At typ, too, VR rises by about 7 mV over the first
50 to 100 us of oscillation (507 to 514 mV, core bench deck at 2.2 pF with VR saved), against
a ladder that carries about a nanoampere there. What drives it has not been separated.
