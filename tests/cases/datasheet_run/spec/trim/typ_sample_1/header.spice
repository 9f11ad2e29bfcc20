* typ sample 1
.lib cornerMOSlv.lib mos_tt
