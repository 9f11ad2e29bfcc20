Via1 crowding on narrow transistors
===================================

The 0.3 um swap inverter NMOS failed M1.b, M2.b and V1.b, and later M1.d. At this width the PCell centres the source and drain Via1 right under the gate contact's Via1, closer than 0.22 um, and the source and drain Metal1 falls under the 0.09 um² minimum area.

Transistors are now drawn with viasrc and viadrn at -100, which moves those vias to the bottom of their contacts, and every transistor narrower than 0.6 um gets a Metal1 patch below the centre of each source and drain contact.
