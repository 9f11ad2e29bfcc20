* slow vdd=1.32
.lib cornerMOSlv.lib mos_tt
