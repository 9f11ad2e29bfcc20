Start-up reference taken from another circuit
=============================================

The first full run failed bias_startup at the slow corner with 1e6 us, which the bench prints
when the bias never reaches its settled current. The timed copies had in fact settled at
59.44 nA, but the reference copy, which gives the settled value from an operating point, read
61.46 nA. That copy had only the bias and a mirror on PB, while the timed copies also carried an
oscillator and its trim leg on PB and NB. Their leakage moves Iref by about 3 % at ss and 0 C,
more than the 2 % band.

The reference copy now carries the same oscillator and trim leg. It reads 59.41 nA at the
slow corner, and the bias settles 16.1 us after the ramp and 14.5 us after EN rises.
