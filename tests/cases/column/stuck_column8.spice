* column8 whose CO never leaves VSS: C0 follows CI through two sg13g2_inv_1, and the sums are those of
* column_sums
.subckt column8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
xfirst mid CI VDD VSS sg13g2_inv_1
xsecond C0 mid VDD VSS sg13g2_inv_1
xsums A0 B0 C0 carry S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS column_sums

rco CO VSS 1k
.ends

* the load: a CI pin and nothing behind it
.subckt fa_slice A B CI S CO VDD VSS
cci CI VSS 5f
rs S VSS 1k
rco CO VSS 1k
.ends
