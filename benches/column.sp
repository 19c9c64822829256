column: extracted column8 beside the kit-cell reference column
* fastcarrysizer.column_bench places column_stage and kit_stage copies, one for each
* edge and side state, and writes the sources of their A, B and CI beside them

* full-swing ramp of every source, for 96.6 ps from 20 to 80% (the second slew index of the kit's tables),
* and the settled time before the first source moves
.param ramp=161p
.param lead=100p

.subckt column_stage a_in0 a_in1 a_in2 a_in3 a_in4 a_in5 a_in6 a_in7 b_in0 b_in1 b_in2 b_in3 b_in4 b_in5 b_in6 b_in7 ci_in ci a0 s0 s1 s2 s3 s4 s5 s6 s7 co vdd vss
* column8's settling is timed from the 50% crossing of the stepping pin, CI or A0, to the last entry of
* any S or CO into 10% of its final rail
* operands
xa_inverter0 a0 a_in0 vdd vss sg13g2_inv_1
xa_inverter1 a1 a_in1 vdd vss sg13g2_inv_1
xa_inverter2 a2 a_in2 vdd vss sg13g2_inv_1
xa_inverter3 a3 a_in3 vdd vss sg13g2_inv_1
xa_inverter4 a4 a_in4 vdd vss sg13g2_inv_1
xa_inverter5 a5 a_in5 vdd vss sg13g2_inv_1
xa_inverter6 a6 a_in6 vdd vss sg13g2_inv_1
xa_inverter7 a7 a_in7 vdd vss sg13g2_inv_1
xb_inverter0 b0 b_in0 vdd vss sg13g2_inv_1
xb_inverter1 b1 b_in1 vdd vss sg13g2_inv_1
xb_inverter2 b2 b_in2 vdd vss sg13g2_inv_1
xb_inverter3 b3 b_in3 vdd vss sg13g2_inv_1
xb_inverter4 b4 b_in4 vdd vss sg13g2_inv_1
xb_inverter5 b5 b_in5 vdd vss sg13g2_inv_1
xb_inverter6 b6 b_in6 vdd vss sg13g2_inv_1
xb_inverter7 b7 b_in7 vdd vss sg13g2_inv_1

* carry in, into slice_end's CI pin
xci_inverter ci ci_in vdd vss sg13g2_inv_1

xcolumn a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 ci s0 s1 s2 s3 s4 s5 s6 s7 co vdd vss column8

* sum loads
xs_load0 s_load0 s0 vdd vss sg13g2_inv_1
xs_load1 s_load1 s1 vdd vss sg13g2_inv_1
xs_load2 s_load2 s2 vdd vss sg13g2_inv_1
xs_load3 s_load3 s3 vdd vss sg13g2_inv_1
xs_load4 s_load4 s4 vdd vss sg13g2_inv_1
xs_load5 s_load5 s5 vdd vss sg13g2_inv_1
xs_load6 s_load6 s6 vdd vss sg13g2_inv_1
xs_load7 s_load7 s7 vdd vss sg13g2_inv_1

* CO is loaded by the CI of one more fa_slice, propagating, because bit 8 of a longer
* column would be an fa_slice
xload vss vdd co load_s load_co vdd vss fa_slice
.ends

* reference bits, one inverting stage each
.subckt kit_even_bit a b ci con vdd vss
xg g a b vdd vss sg13g2_and2_1
xp p a b vdd vss sg13g2_or2_1
xcarry con ci p g vdd vss sg13g2_a21oi_1
* the sum gate's other input is held high, the value of A ^ B in a propagating bit
xsum s ci vdd vdd vss sg13g2_xnor2_1
.ends

.subckt kit_odd_bit a b cin co vdd vss
xgn gn a b vdd vss sg13g2_nand2_1
xpn pn a b vdd vss sg13g2_nor2_1
xcarry co cin pn gn vdd vss sg13g2_o21ai_1
xsum s cin vdd vdd vss sg13g2_xnor2_1
.ends

.subckt kit_column a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 c0 c8 vdd vss
xbit0 a0 b0 c0 c1n vdd vss kit_even_bit
xbit1 a1 b1 c1n c2 vdd vss kit_odd_bit
xbit2 a2 b2 c2 c3n vdd vss kit_even_bit
xbit3 a3 b3 c3n c4 vdd vss kit_odd_bit
xbit4 a4 b4 c4 c5n vdd vss kit_even_bit
xbit5 a5 b5 c5n c6 vdd vss kit_odd_bit
xbit6 a6 b6 c6 c7n vdd vss kit_even_bit
xbit7 a7 b7 c7n c8 vdd vss kit_odd_bit
.ends

.subckt kit_stage a_in0 a_in1 a_in2 a_in3 a_in4 a_in5 a_in6 a_in7 b_in0 b_in1 b_in2 b_in3 b_in4 b_in5 b_in6 b_in7 ci_in c0 c8 vdd vss
* operands
xa_inverter0 a0 a_in0 vdd vss sg13g2_inv_1
xa_inverter1 a1 a_in1 vdd vss sg13g2_inv_1
xa_inverter2 a2 a_in2 vdd vss sg13g2_inv_1
xa_inverter3 a3 a_in3 vdd vss sg13g2_inv_1
xa_inverter4 a4 a_in4 vdd vss sg13g2_inv_1
xa_inverter5 a5 a_in5 vdd vss sg13g2_inv_1
xa_inverter6 a6 a_in6 vdd vss sg13g2_inv_1
xa_inverter7 a7 a_in7 vdd vss sg13g2_inv_1
xb_inverter0 b0 b_in0 vdd vss sg13g2_inv_1
xb_inverter1 b1 b_in1 vdd vss sg13g2_inv_1
xb_inverter2 b2 b_in2 vdd vss sg13g2_inv_1
xb_inverter3 b3 b_in3 vdd vss sg13g2_inv_1
xb_inverter4 b4 b_in4 vdd vss sg13g2_inv_1
xb_inverter5 b5 b_in5 vdd vss sg13g2_inv_1
xb_inverter6 b6 b_in6 vdd vss sg13g2_inv_1
xb_inverter7 b7 b_in7 vdd vss sg13g2_inv_1

* carry in, through sg13g2_buf_1 where the column has slice_end
xci_inverter ci ci_in vdd vss sg13g2_inv_1
xbuffer c0 ci vdd vss sg13g2_buf_1

xcolumn a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 c0 c8 vdd vss kit_column

* carry load: the carry and sum gates of a propagating bit 8
xnext next_c9n c8 vdd vss vdd vss sg13g2_a21oi_1
xnext_sum next_s c8 vdd vdd vss sg13g2_xnor2_1
.ends

vsupply vdd 0 {vdd}
.end
