* tt sample 1
.lib ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=1
.temp 27
.param vdd=1.2
