* run at tt, 1.8 V, 27 C
.option seed=7 
.temp 27
.param vdd=1.8
.include cells.spice
.end
