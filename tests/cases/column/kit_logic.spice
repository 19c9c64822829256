* logic stand-ins for the kit cells of the column bench, with the kit's port order: each output
* follows its function through 1 kOhm into 10 fF, and each input is 2 fF
.func high(x, supply) {1 / (1 + exp(-(x - supply / 2) / (0.03 * supply)))}

.subckt sg13g2_inv_1 Y A VDD VSS
bdrive drive VSS v=v(VDD, VSS) * (1 - high(v(A, VSS), v(VDD, VSS)))
rdrive drive Y 1k
cy Y VSS 10f
ca A VSS 2f
.ends

.subckt sg13g2_buf_1 X A VDD VSS
bdrive drive VSS v=v(VDD, VSS) * high(v(A, VSS), v(VDD, VSS))
rdrive drive X 1k
cx X VSS 10f
ca A VSS 2f
.ends

.subckt sg13g2_and2_1 X A B VDD VSS
bdrive drive VSS v=v(VDD, VSS) * high(v(A, VSS), v(VDD, VSS)) * high(v(B, VSS), v(VDD, VSS))
rdrive drive X 1k
cx X VSS 10f
ca A VSS 2f
cb B VSS 2f
.ends

.subckt sg13g2_or2_1 X A B VDD VSS
bdrive drive VSS v=v(VDD, VSS) * (1 - (1 - high(v(A, VSS), v(VDD, VSS))) * (1 - high(v(B, VSS), v(VDD, VSS))))
rdrive drive X 1k
cx X VSS 10f
ca A VSS 2f
cb B VSS 2f
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
bdrive drive VSS v=v(VDD, VSS) * (1 - high(v(A, VSS), v(VDD, VSS)) * high(v(B, VSS), v(VDD, VSS)))
rdrive drive Y 1k
cy Y VSS 10f
ca A VSS 2f
cb B VSS 2f
.ends

.subckt sg13g2_nor2_1 Y A B VDD VSS
bdrive drive VSS v=v(VDD, VSS) * (1 - high(v(A, VSS), v(VDD, VSS))) * (1 - high(v(B, VSS), v(VDD, VSS)))
rdrive drive Y 1k
cy Y VSS 10f
ca A VSS 2f
cb B VSS 2f
.ends

.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
bdrive drive VSS v=v(VDD, VSS) * (1 - high(v(A1, VSS), v(VDD, VSS)) * high(v(A2, VSS), v(VDD, VSS)))
+ * (1 - high(v(B1, VSS), v(VDD, VSS)))
rdrive drive Y 1k
cy Y VSS 10f
ca1 A1 VSS 2f
ca2 A2 VSS 2f
cb1 B1 VSS 2f
.ends

.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
bdrive drive VSS v=v(VDD, VSS) * (1 - (1 - (1 - high(v(A1, VSS), v(VDD, VSS))) * (1 - high(v(A2, VSS), v(VDD, VSS))))
+ * high(v(B1, VSS), v(VDD, VSS)))
rdrive drive Y 1k
cy Y VSS 10f
ca1 A1 VSS 2f
ca2 A2 VSS 2f
cb1 B1 VSS 2f
.ends

.subckt sg13g2_xnor2_1 Y A B VDD VSS
bdrive drive VSS v=v(VDD, VSS) * (1 - high(v(A, VSS), v(VDD, VSS)) - high(v(B, VSS), v(VDD, VSS))
+ + 2 * high(v(A, VSS), v(VDD, VSS)) * high(v(B, VSS), v(VDD, VSS)))
rdrive drive Y 1k
cy Y VSS 10f
ca A VSS 2f
cb B VSS 2f
.ends
