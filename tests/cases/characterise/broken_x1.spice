* broken_x1: its device names a model that the kit does not have, so ngspice stops with an error
.subckt broken_x1 A Y VDD VSS
xm1 Y A VSS VSS sg13_nosuch_nmos w=0.74u l=0.13u
r1 Y VDD 10k
.ends
