Pulse timer of OSC2 ringing on the extracted core
=================================================

The first whole-IP conversion on the extracted core stopped at the trip check. Every OSC2 edge
came as three edges within 0.18 us, while OSC1 was clean (convert at typ, extracted layout).
At the end of each reset pulse OSC2's output fell, rose again twice and settled low, and the
second and third rises came with T2 already at 0 V.

Cause
-----

The oscillator rows of OSC2 are the mirror image of OSC1's rows, but the script gave out the
Metal3 tracks of each channel in the order in which the devices were hooked up, left to right.
OSC2's rows are reversed, so its nets took their tracks in a different order and had other
neighbours than their OSC1 twins. CD, the slow ramp of the pulse timer, ended up next to DX,
the output of the weak inverter (0.15 um / 1 um) that reads it. The extraction gave 6.2 fF
between CD and DX in OSC2 against 0.6 fF in OSC1. As CD crosses the inverter's threshold, DX
falls and pulls CD back below it through that capacitance, so the timer rings until CD has
risen well past the threshold.

Fix
---

A mirrored row now takes its tracks in the order of its twin before it is hooked up, so every
net of OSC2 has the neighbours of the same net in OSC1. CD to DX is 0.86 fF in both
oscillators. Every other net of the two oscillators agrees within 2 fF, except the charger
nodes, which share the common-centroid rows, and T1 and T2 (69.1 and 73.2 fF), whose trunks
cross the trim rows, where the two legs are not wired alike.

The same ringing in both oscillators
------------------------------------

It came back when the risers moved next to the pads of their nets (see the note on the ratio
gain spread). DX took the column beside RST, with 6.8 fF between them. At the end of each
pulse DX rises, RST falls three inversions later and pulls DX back below the next inverter's
threshold, so RST pulsed again 1 ns later with T already at 0 V. The core bench stopped at
its edge check at typ and fast with 6.8 pF (an edge with T1 near 0 V). The risers are now
sorted by kind: the timing node, VR, the detector's A, B and TX, and CD and DX each keep 1.5 um
to every riser of another of these kinds and to every riser that switches at the edge. DX to
RST is 1.4 fF, and every edge of the core bench comes at its trip level at typ, slow and fast.
