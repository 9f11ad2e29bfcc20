* slow
.lib cornerMOSlv.lib mos_tt
