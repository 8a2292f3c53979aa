* tt sample 3
.param mismatch_factor=1
.option seed=3
.param vdd=1.8
