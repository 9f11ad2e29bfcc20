* humidity sensor with its pad, for benches only

* Cpad nominal at CX = 0.4 V (a third of 1.2 V), typical: 200 fF of cparasitic, 23.5 fF of
* diodevdd_2kv and 28.6 fF of diodevss_2kv, 252.1 fF in all, which an AC run at 1 MHz confirms.
.subckt sensor CX VDDA VSS cx=4.7p
csense inner VSS {cx}
rsense CX inner 1k

* pad
xesdp VDDA CX VSS diodevdd_2kv m=1
xesdn VDDA CX VSS diodevss_2kv m=1
xpad CX VSS cparasitic c=0.2p
.ends sensor

* the same sensor shorted to VSS behind its series resistance
.subckt sensor_shorted CX VDDA VSS
rsense CX VSS 1k

* pad
xesdp VDDA CX VSS diodevdd_2kv m=1
xesdn VDDA CX VSS diodevss_2kv m=1
xpad CX VSS cparasitic c=0.2p
.ends sensor_shorted
