* late_x1: slow_x1 with a 700 ps time constant, which settles at the first grid point only in the last run
.subckt late_x1 A Y VDD VSS
bswitch n1 VSS v = v(VDD,VSS) * 0.5 * (1 - tanh(40 * (v(A,VSS) - v(VDD,VSS) / 2)))
r1 n1 Y 7k
c1 Y VSS 100f
r2 VDD VSS 1meg
.ends
