* ss_cold
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=2.0
