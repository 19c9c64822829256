* negative_width_x1: Y = !((A1 & A2) | B1)
.subckt negative_width_x1 A1 A2 B1 Y VDD VSS
mn_a1 Y A1 n1 VSS sg13_lv_nmos w={wn} nf={fn}
mn_a2 n1 A2 VSS VSS sg13_lv_nmos w={wn} nf={fn}
mn_b1 Y B1 VSS VSS sg13_lv_nmos w={wn} nf={fn}
mp_a1 n2 A1 VDD VDD sg13_lv_pmos w={wp} nf={fp}
mp_a2 n2 A2 VDD VDD sg13_lv_pmos w={wp} nf={fp}
mp_b1 Y B1 n2 VDD sg13_lv_pmos w={wp} nf={fp}
.ends
