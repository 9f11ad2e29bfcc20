SWAPPED read on the edge of DONE
================================

The first full run gave an INL of 11.6 LSB at the typical corner. The 1.0 pF conversion had
swapped, but the bench read SWAPPED as 0.5 and took the count of 25 as a direct code. The logic
drives SWAPPED as DONE and the pass flags, so both change on the same event, and a read at the
DONE crossing lands on the edge.

The bench now reads N, M, SWAPPED and ERR 2 us after DONE, from a delayed copy of DONE that
also stops the run. The 1.0 pF code became 10.24 LSB, and the INL at the typical corner fell
to about 0.1 LSB.

This was later fixed in the logic itself: N, SWAPPED and ERR now settle at least one oscillator
period before DONE rises, and the bench reads them on the DONE edge.
