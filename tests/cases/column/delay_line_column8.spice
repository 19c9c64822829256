* column8 of ideal delays: C0 follows CI through two sg13g2_inv_1, CO rises 600 ps and falls 500 ps after bit 0's
* carry out, and the sums are those of column_sums
.subckt column8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
xfirst mid CI VDD VSS sg13g2_inv_1
xsecond C0 mid VDD VSS sg13g2_inv_1
xsums A0 B0 C0 carry S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS column_sums

* each line is matched at both ends, so its far end is half its input, delayed
rcarry_short carry near_short 50
tshort near_short VSS far_short VSS z0=50 td=500p
rshort far_short VSS 50
rcarry_long carry near_long 50
tlong near_long VSS far_long VSS z0=50 td=600p
rlong far_long VSS 50
bco CO VSS v=2*min(v(far_short, VSS), v(far_long, VSS))
.ends

* the load: a CI pin and nothing behind it
.subckt fa_slice A B CI S CO VDD VSS
cci CI VSS 5f
rs S VSS 1k
rco CO VSS 1k
.ends
