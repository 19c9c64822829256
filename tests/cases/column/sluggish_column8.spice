* column8 whose CO follows bit 0's carry out through 30 kOhm into 100 fF, so it crosses half VDD 2.1 ns after C0
* and is still 20% short of the rail 4.8 ns after; C0 follows CI through two sg13g2_inv_1, and the sums are
* those of column_sums
.subckt column8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
xfirst mid CI VDD VSS sg13g2_inv_1
xsecond C0 mid VDD VSS sg13g2_inv_1
xsums A0 B0 C0 carry S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS column_sums

bdrive drive VSS v=v(carry, VSS)
rdrive drive CO 30k
cco CO VSS 100f
.ends

* the load: a CI pin and nothing behind it
.subckt fa_slice A B CI S CO VDD VSS
cci CI VSS 5f
rs S VSS 1k
rco CO VSS 1k
.ends
