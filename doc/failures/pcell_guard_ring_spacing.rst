Guard ring too close to a gate with one poly contact
====================================================

The first swap matrix failed the kit's KLayout deck with pSD.i on every PMOS and pSD.j on every NMOS. Magic's IHP transistor PCell was drawn with its gate contact on top only (topc 1, botc 0), so that source and drain could leave the device downwards on Metal2. With the bottom contact gone the PCell pulls its guard ring in to the poly end cap, and the ring's implant then comes within 0.3 um of the gate. Magic's own rules flag the same spacing.

Every transistor is now drawn with set_y_to_guard 0.4, which moves the ring out to a clean distance at every width that the core uses. The KLayout deck passes at 0.4, and every 0.1 um more costs about 1.5% of the core area, because the core has 27 rows.
