* tt
.param MC_MM_SWITCH=0
.option seed=1 
.temp 27
.param vdd=1.8
.param vtarget=0.45
