* typ
.lib cornerMOSlv.lib mos_tt
