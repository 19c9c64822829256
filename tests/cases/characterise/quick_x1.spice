* quick_x1: slow_x1 with a 30 ps time constant, which settles at every grid point in the first run
.subckt quick_x1 A Y VDD VSS
bswitch n1 VSS v = v(VDD,VSS) * 0.5 * (1 - tanh(40 * (v(A,VSS) - v(VDD,VSS) / 2)))
r1 n1 Y 300
c1 Y VSS 100f
r2 VDD VSS 1meg
.ends
