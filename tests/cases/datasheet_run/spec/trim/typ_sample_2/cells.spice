* The cells of bench trim
* grucap_core, extracted by Magic
.subckt grucap_core VDDA VSS
.ends grucap_core
