Logic lost after an ngspice reset
=================================

The first convert deck ran its four conversions in one ngspice session, changing Cx with
alterparam and starting each run with reset. The first conversion was correct, and every later
one reported "mismatched XSPICE/co-simulator input counts: 8/0". The Icarus image behind d_cosim
is loaded once per process and does not come back after a reset, so from the second run on the
logic was dead and no DONE came.

Each conversion now runs in its own ngspice process. convert.py and ratio_gain.py start one
process for each sensor value in parallel, from the same deck body, and read their figures
back. This also cuts the wall time of the bench to that of its longest conversion.
