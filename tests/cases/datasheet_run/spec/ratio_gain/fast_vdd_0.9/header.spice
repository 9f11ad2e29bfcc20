* fast vdd=0.9
.lib cornerMOSlv.lib mos_tt
