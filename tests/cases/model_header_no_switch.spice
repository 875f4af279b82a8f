* tt
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 
.temp 27
.param vdd=1.8
