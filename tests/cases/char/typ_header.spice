* typ_3p30V_25C: models and temperature of the driven-hold bench tests, as signoff gives them in its header
.lib cornerMOShv.lib mos_tt
.temp 25
