* The cells of bench logic_low
.subckt grucap_bias VDDA VSS EN PB NB
.ends grucap_bias
