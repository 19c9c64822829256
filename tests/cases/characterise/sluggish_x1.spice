* sluggish_x1: slow_x1 with a 900 ps time constant, which outlasts even the last run at the first grid point
.subckt sluggish_x1 A Y VDD VSS
bswitch n1 VSS v = v(VDD,VSS) * 0.5 * (1 - tanh(40 * (v(A,VSS) - v(VDD,VSS) / 2)))
r1 n1 Y 9k
c1 Y VSS 100f
r2 VDD VSS 1meg
.ends
