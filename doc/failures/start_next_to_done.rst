START next to DONE or to a reset release
========================================

The first control logic started a conversion on the rising edge of START if finished, the XNOR of
go, fin1 and fin2, was high. finished also clears about 30 flops of both oscillator domains and
holds OSC1_EN and OSC2_EN low. A START 0.5 ns after DONE therefore gave a 0.5 ns pulse on the
clear and on both enables. An oscillator whose timing node is not discharged by such a runt
carries on with its ramp, and the next conversion read N = 51 instead of 53 with no ERR. A START
inside the setup window of the go flop could also leave go undecided and reset some flops and
not others.

Cause
-----

The time that the enables stayed low between conversions was set by the system alone, through
the gap of 1 us from DONE to START in the pin table, and the go flop sampled finished on the same
edge that released the clear.

Fix
---

START now arms a conversion on its rising edge and starts it on its falling edge. armed samples
finished on the rise and go toggles on the fall only if armed is set, so a START edge next to
DONE or to a reset release has the whole START pulse to settle, and the enables stay low from DONE
(or from RST_N) until START falls. START must be high for at least 1 us, which covers the
discharge of the timing nodes and the settling of armed. A START that rises before DONE is
ignored, exactly like one in the middle of a conversion.

The swap decision of OSC1 used to decode the OSC2 counter (reached_m) straight into its
next-state logic. The counter was frozen when OSC1 acted on it, but it kept changing while OSC1
waited for the acknowledge, and after synthesis a hazard in that logic could corrupt the state.
OSC1 now reads swap_due, a single flop that OSC2 sets with the acknowledge.

Testbench
---------

The oscillator model has a discharge time, and an enable low shorter than that leaves the ramp
where it stopped. The logic bench sets it to 100 ns for every case, which is shorter than any
legal low (a START pulse, or the OSC1 reset pulse that holds OSC2). The cases start_after_done
and start_after_reset put START 0.5 ns after DONE and 0.5 ns after the release of a 20 ns RST_N
pulse, and both read the exact N = 53 of a 4.7 pF conversion. The first control logic gives 54
and 50. start_before_done puts START 0.5 ns before DONE and checks that it starts nothing.

Because the conversion now starts on the falling edge of START, a check of DONE in the same time
step as that edge saw it still high. The testbench now waits 1 ns after the edge and times
conversions from it.
