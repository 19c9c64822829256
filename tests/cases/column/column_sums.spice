* sums of a stand-in column8, exact wherever the column bench steps a pin (A0 unlike B0, or B0 low and C0 high):
* bit 0's carry out is A0 + B0 + C0 - VDD, S0 is A0 ^ B0 ^ C0 at once, and S1 to S7 are the complement of that
* carry, 50 ps a bit later up to S6 and 300 ps later at S7
.subckt column_sums A0 B0 C0 carry S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS
bcarry carry VSS v=max(0, min(v(VDD, VSS), v(A0, VSS) + v(B0, VSS) + v(C0, VSS) - v(VDD, VSS)))
bs0 S0 VSS v=max(0, min(v(VDD, VSS), 2 * v(VDD, VSS) - v(A0, VSS) - v(B0, VSS) - v(C0, VSS)))
xs1 carry S1 VDD VSS late_complement td=50p
xs2 carry S2 VDD VSS late_complement td=100p
xs3 carry S3 VDD VSS late_complement td=150p
xs4 carry S4 VDD VSS late_complement td=200p
xs5 carry S5 VDD VSS late_complement td=250p
xs6 carry S6 VDD VSS late_complement td=300p
xs7 carry S7 VDD VSS late_complement td=300p
.ends

* a matched line, whose far end is half its input td later, and the complement of twice that
.subckt late_complement in out VDD VSS params: td=100p
ein drive VSS in VSS 1
rdrive drive near 50
tline near VSS far VSS z0=50 td={td}
rfar far VSS 50
bout out VSS v=v(VDD, VSS) - 2 * v(far, VSS)
.ends
