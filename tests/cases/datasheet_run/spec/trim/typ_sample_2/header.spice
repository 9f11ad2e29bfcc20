* typ sample 2
.lib cornerMOSlv.lib mos_tt
