* tt band=1
.lib /kit/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param band=1
