* tt header without the supply parameter
.temp 25
.option seed=1
