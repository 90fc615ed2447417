* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1
.temp 27
.param vdd=1.8
