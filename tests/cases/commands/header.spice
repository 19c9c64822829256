* tt header
.temp 25
.option seed=1
.param vdd=1.2
