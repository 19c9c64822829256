* column8 whose CO follows C0 through 30 kOhm into 100 fF, so it crosses half VDD 2.1 ns after C0 and
* is still 20% short of the rail 4.8 ns after; S7 is the complement of A0, 300 ps later
.subckt column8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
xfirst mid CI VDD VSS sg13g2_inv_1
xsecond C0 mid VDD VSS sg13g2_inv_1

bdrive drive VSS v=v(C0, VSS)
rdrive drive CO 30k
cco CO VSS 100f

eoperand operand VSS A0 VSS 1
roperand operand near_sum 50
tsum near_sum VSS far_sum VSS z0=50 td=300p
rsum far_sum VSS 50
bs S7 VSS v=v(VDD, VSS)-2*v(far_sum, VSS)

rs0 S0 VSS 1k
rs1 S1 VSS 1k
rs2 S2 VSS 1k
rs3 S3 VSS 1k
rs4 S4 VSS 1k
rs5 S5 VSS 1k
rs6 S6 VSS 1k
.ends

* the load: a CI pin and nothing behind it
.subckt fa_slice A B CI S CO VDD VSS
cci CI VSS 5f
rs S VSS 1k
rco CO VSS 1k
.ends
