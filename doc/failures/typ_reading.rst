Uncalibrated reading printed as a capacitance
=============================================

`make typ` printed cx_pad_pf = 4.6498 for a 4.7 pF sensor with 0.25 pF of pad, 6 % low, as if
it were the sensor's capacitance. The code stands for M (Cx + Cpad + C0) / (Cref + C0), and
Cref times N/M is only Cx + Cpad when the oscillators' offset C0 is zero. With C0 near 185 fF
the gain is about 0.92, and the code's quantization takes up to one LSB more.

The bench now prints the code in LSB, the ratio (N/M direct, M/N swapped), the Cref of the cap
corner that it used, and Cref times the ratio as cx_pad_uncal_pf, with a line saying that this
estimate still carries C0's gain and offset error. The conversion of N, M and SWAPPED into a
code and a ratio is one function shared with the convert bench.
