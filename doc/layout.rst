Core layout
===========

The core is drawn by a Magic Tcl script, layout/grucap_core.tcl, with the kit's own PCells.
`make layout` runs it and writes build/layout/grucap_core.gds. The device sizes that follow
the oscillator design (switch widths, the charger and trim unit) are Tcl variables at the
top of the script.

.. figure:: grucap_core_layout.png

   The drawn core from `make layout` (drawn layout, not extracted): the Cref array at the
   top, the swap matrix under it, then the charger rows and the trim rows.

Floorplan
---------

Cref sits at the top on the core's axis as 4 x 4 cap_cmim units of 9.1 um at a 10.5 um
pitch, inside a ring of 20 dummies. The bottom plates share one Metal5 sheet on VSS. The
dummies' top plates reach a TopMetal1 frame that drops to that sheet through TopVia1, and
the 16 inner top plates are joined by one TopMetal1 sheet. CREF leaves that sheet on
TopMetal2 over the bottom row of dummies, because the dummy ring leaves no TopMetal1 gap
wide enough.

The swap matrix lies on the axis under the array, with the NMOS row over the PMOS row. The
T1 switches sit left of the axis and the T2 switches mirror them on the right.

The two chargers are split into 14 two-finger devices each and placed in seven rows as
ABBA and BAAB, so both share one centroid on the axis. The trim legs' 15 unit devices each
follow in five rows that alternate T1 and T2 units about the axis. Every unit is the
1 um / 10 um PMOS of the charger fingers.

Routing
-------

Every transistor has its own guard ring, its gate contact on top only, and Via1 on its
gate, source and drain. A row has a channel above it for gates and one below it for
sources, drains and the ring. Each net gets one Metal3 track in a channel, reached by
Metal2 stubs from the pads, and Metal4 risers join a net's tracks in different channels.

State
-----

The Cref array, the swap matrix and the placement of the chargers and trim legs pass the
kit's KLayout deck. The chargers and trim legs have only their gates (PB) and rings routed.
The rest of both oscillators is not drawn yet, so LVS does not match and the core bench
has no extracted netlist to run on.
