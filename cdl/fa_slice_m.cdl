* fa_slice_m, written by fastcarrysizer.topology from cells/fa_slice_m
.SUBCKT fa_slice_m A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN_AN AN A VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_AN AN A VDD VDD sg13_lv_pmos w=0.64u l=0.13u m=1
MN_AI AI AN VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_AI AI AN VDD VDD sg13_lv_pmos w=0.64u l=0.13u m=1
MN_BN BN B VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_BN BN B VDD VDD sg13_lv_pmos w=0.64u l=0.13u m=1
MN_H0 H BN AI VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MN_H1 H B AN VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MN_HN0 HN BN AN VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MN_HN1 HN B AI VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_H H HN VDD VDD sg13_lv_pmos w=0.30u l=0.13u m=1
MP_HN HN H VDD VDD sg13_lv_pmos w=0.30u l=0.13u m=1
MN_CIN CIN CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_CIN CIN CI VDD VDD sg13_lv_pmos w=0.64u l=0.13u m=1
MN_CIB CIB CIN VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_CIB CIB CIN VDD VDD sg13_lv_pmos w=0.64u l=0.13u m=1
MN_T1 SN H CIB VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_T1 SN HN CIB VDD sg13_lv_pmos w=0.64u l=0.13u m=1
MN_T0 SN HN CIN VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP_T0 SN H CIN VDD sg13_lv_pmos w=0.64u l=0.13u m=1
MN_S S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MP_S S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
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
