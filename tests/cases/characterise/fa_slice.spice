* fa_slice from cdl/fa_slice.cdl, the instances renamed X for the kit's subcircuit models; no layout parasitics
.subckt fa_slice A B CI S CO VDD VSS
XMN_AN AN A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_AN AN A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN_AI AI AN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_AI AI AN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN_BN BN B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_BN BN B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN_H0 H BN AI VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_H1 H B AN VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_HN0 HN BN AN VSS sg13_lv_nmos w=0.42u l=0.13u
XMN_HN1 HN B AI VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_H H HN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP_HN HN H VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN_CIN CIN CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_CIN CIN CI VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN_CIB CIB CIN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_CIB CIB CIN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN_T1 SN H CIB VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_T1 SN HN CIB VDD sg13_lv_pmos w=0.64u l=0.13u
XMN_T0 SN HN CIN VSS sg13_lv_nmos w=0.42u l=0.13u
XMP_T0 SN H CIN VDD sg13_lv_pmos w=0.64u l=0.13u
XMN_S S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_S S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN_AB_A CON A n_ab VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_AB_B n_ab B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_P2_CI CON CI n_p2c VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_P2_BN n_p2c BN n_p2a VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_P2_A n_p2a A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_P1_CI CON CI n_p1c VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_P1_B n_p1c B n_p1a VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_P1_AN n_p1a AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_AB_A CON A p_ab VDD sg13_lv_pmos w=1.12u l=0.13u
XMP_AB_B p_ab B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP_P2_CI CON CI p_p2c VDD sg13_lv_pmos w=1.12u l=0.13u
XMP_P2_BN p_p2c BN p_p2a VDD sg13_lv_pmos w=1.12u l=0.13u
XMP_P2_A p_p2a A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP_P1_CI CON CI p_p1c VDD sg13_lv_pmos w=1.12u l=0.13u
XMP_P1_B p_p1c B p_p1a VDD sg13_lv_pmos w=1.12u l=0.13u
XMP_P1_AN p_p1a AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN_CO CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_CO CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
