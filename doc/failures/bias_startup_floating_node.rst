Bias start-up node left floating
================================

The first start-up of grucap_bias drew no static current. A PB-mirrored PMOS pulled a node Y up once the bias ran, and Y drove a PMOS that pushed current into NB while Y was low. In the zero-current state the mirror is off, so nothing defined Y. At ss, 0.9 V and 0 °C the operating point failed, the transient operating point settled with Y high, and the bias stayed at leakage for the whole run.

The start-up now uses a node X with a defined level in both states. Twelve long PMOS in series pull X up (about 50 nA) and an NB mirror of eight NMOS units pulls it down once the bias runs. While X is high, MSS pulls PB down. The pull-up costs about 50 nA, which keeps the bias under 0.4 uA at typical.
