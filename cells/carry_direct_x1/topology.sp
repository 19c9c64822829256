* carry_direct_x1: CO = maj(A, B, CI)
* con = !(A&B | A&BN&CI | AN&B&CI), both networks as three parallel branches.
* CI sits next to con in each three-high stack, because it arrives last in a ripple chain.
.subckt carry_direct_x1 A B CI CO VDD VSS
* input inverters
mn_an AN A VSS VSS sg13_lv_nmos w={wni} nf={fni}
mp_an AN A VDD VDD sg13_lv_pmos w={wpi} nf={fpi}
mn_bn BN B VSS VSS sg13_lv_nmos w={wni} nf={fni}
mp_bn BN B VDD VDD sg13_lv_pmos w={wpi} nf={fpi}
* pull-down: A.B, then CI.BN.A, then CI.B.AN
mn_ab_a CON A n_ab VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_ab_b n_ab B VSS VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p2_ci CON CI n_p2c VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p2_bn n_p2c BN n_p2a VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p2_a n_p2a A VSS VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p1_ci CON CI n_p1c VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p1_b n_p1c B n_p1a VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p1_an n_p1a AN VSS VSS sg13_lv_nmos w={wnc} nf={fnc}
* pull-up: the same branches in pmos, which is the complement because maj is self-dual
mp_ab_a CON A p_ab VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_ab_b p_ab B VDD VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p2_ci CON CI p_p2c VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p2_bn p_p2c BN p_p2a VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p2_a p_p2a A VDD VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p1_ci CON CI p_p1c VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p1_b p_p1c B p_p1a VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p1_an p_p1a AN VDD VDD sg13_lv_pmos w={wpc} nf={fpc}
* output inverter
mn_co CO CON VSS VSS sg13_lv_nmos w={wno} nf={fno}
mp_co CO CON VDD VDD sg13_lv_pmos w={wpo} nf={fpo}
.ends
