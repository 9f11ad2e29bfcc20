* humidity sensor with its pad, for benches only

* The pad's ESD diodes diodevdd_2kv and diodevss_2kv stall ngspice with 'timestep too small' at
* random times, so two p+/n-well dpantenna diodes of the same capacitance stand in for them. Against
* the ESD pair they differ by at most 1.3 % in capacitance from 0 to 1.2 V and 0 to 70 C, and both
* leak well under 1 pA. Cpad nominal at CX = 0.4 V, typical: 200 fF of cparasitic and 52.5 fF of
* diodes, 252.5 fF in all, from an AC run at 1 MHz.
.subckt sensor CX VDDA VSS cx=4.7p
csense inner VSS {cx}
rsense CX inner 1k

* pad
* 6 um square: 30.6 fF at 0 V, as diodevdd_2kv
xesdp CX VDDA dpantenna l=6u w=6u
* 6.25 um square: 33.1 fF at 0 V, as diodevss_2kv
xesdn VSS CX dpantenna l=6.25u w=6.25u
xpad CX VSS cparasitic c=0.2p
.ends sensor
