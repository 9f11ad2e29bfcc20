* The cells of bench convert
* grucap_core, extracted by Magic
.subckt grucap_core VDDA VSS
.ends grucap_core
