* tt sample 1
.param vdd=1.2
