* The cells of bench startup
.subckt grucap_bias VDDA VSS EN PB NB
.ends grucap_bias
