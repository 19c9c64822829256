* aoi21_x1, written by fastcarrysizer.topology from cells/aoi21_x1
.SUBCKT aoi21_x1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN_A1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_A2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_B1 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MP_A1 n2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_A2 n2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_B1 Y B1 n2 VDD sg13_lv_pmos w=1.12u l=0.13u m=1
.ENDS
