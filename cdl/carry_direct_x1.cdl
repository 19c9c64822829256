* carry_direct_x1, written by fastcarrysizer.topology from cells/carry_direct_x1
.SUBCKT carry_direct_x1 A B CI CO VDD VSS
*.PININFO A:I B:I CI:I CO:O VDD:B VSS:B
MN_AN AN A VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_AN AN A VDD VDD sg13_lv_pmos w=0.64u l=0.13u m=1
MN_BN BN B VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_BN BN B VDD VDD sg13_lv_pmos w=0.64u l=0.13u m=1
MN_AB_A CON A n_ab VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_AB_B n_ab B VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_P2_CI CON CI n_p2c VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_P2_BN n_p2c BN n_p2a VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_P2_A n_p2a A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_P1_CI CON CI n_p1c VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_P1_B n_p1c B n_p1a VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_P1_AN n_p1a AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MP_AB_A CON A p_ab VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_AB_B p_ab B VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_P2_CI CON CI p_p2c VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_P2_BN p_p2c BN p_p2a VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_P2_A p_p2a A VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_P1_CI CON CI p_p1c VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_P1_B p_p1c B p_p1a VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_P1_AN p_p1a AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MN_CO CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MP_CO CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
.ENDS
