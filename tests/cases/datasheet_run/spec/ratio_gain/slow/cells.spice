* The cells of bench ratio_gain
* grucap_core, extracted by Magic
.subckt grucap_core VDDA VSS
.ends grucap_core
