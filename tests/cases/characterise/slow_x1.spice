* slow_x1: an inverter behind 3 kohm and 100 fF, whose 300 ps time constant outlasts the first run at the first
* grid point, so that it settles only in the second, twice as long
.subckt slow_x1 A Y VDD VSS
bswitch n1 VSS v = v(VDD,VSS) * 0.5 * (1 - tanh(40 * (v(A,VSS) - v(VDD,VSS) / 2)))
r1 n1 Y 3k
c1 Y VSS 100f
r2 VDD VSS 1meg
.ends
