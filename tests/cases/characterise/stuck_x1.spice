* stuck_x1: claims Y = !A, but Y is tied to VSS, so no edge of Y can be measured
.subckt stuck_x1 A Y VDD VSS
r1 Y VSS 1k
c1 A VSS 1f
r2 VDD VSS 1meg
.ends
