ngspice stalls at oscillator trip events
========================================

Transient runs of grucap_osc and of the whole analog macro stopped now and then with
"Timestep too small" (a step of about 1e-19 s) at the moment a trip detector or the pulse
timer switched. The node named in the message changed from run to run (PB, ENB of the bias,
the sensor's ESD diodes), and the stall moved to another event whenever the method, a relative
tolerance or the step limit was changed.

Cause
-----

The oscillators run on currents of a few nA to about 100 nA, with starved detector stages at
a few nA. ngspice's default absolute tolerances (abstol of 1 pA for currents and chgtol of
10 fC for charges) are then only a few hundred times below the signal, so Newton accepts
points whose branch currents and gate charges are far off. The error builds up in the starved
nodes until, at a fast event, there is no consistent solution near the last accepted point,
and no step is small enough to reach one.

What was tried first, none of which helped: reltol from 1e-3 to 1e-5, trtol from 1 to 7,
itl4, gmin, rshunt, KLU, trap or gear with maxord 1, a plain capacitor in place of the sensor
model, an ideal bias, fewer fingers, a Schmitt trigger with sharp edges in place of the
starved detector, and a 10 ns step limit (rarer stalls, four times the run time). The stall
also showed in a bench with T driven by a sawtooth and no reset loop at all.

Fix
---

Every simulation now runs with abstol=1e-15 and chgtol=1e-17 besides reltol=1e-4 and gear,
which the sign-off configuration sets for all benches. With them, the whole macro ran 1 ms at
Cx = 1.0, 2.2, 4.7 and 6.8 pF with a 200 ns step limit and no stall, for the previous and for
the present oscillator, and each of the decks that had stalled before ran clean. Either
tolerance alone still stalled, and vntol made no difference. The tighter tolerances roughly
double the run time.

Later, to shorten CI, the method became trap and chgtol 1e-16, with abstol and reltol as
above: the same periods within 0.003% in about half the time points (see the note on CI time).
The oscillator then had no starved node left. convert, ratio_gain and core ran at typ, slow
and fast with them, and trim over 30 seeds at typ, with no stall (signoff sim, extracted
layout). The start-up bench keeps gear, which its deck sets. The charge tolerance was later eased to 1e-15 for
the same reason (see the note on CI time); the stall handling of the benches, a second run
with gear, stays in place and says so in the bench's figures.
