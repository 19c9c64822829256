* fa_slice: S = A ^ B ^ CI, CO = maj(A, B, CI)
* The full adder of A New Structural Carry-out Circuit in Full Adder, section IV, with the
* changes of the plan: module I passes AI and AN only, module II passes CIN and CIB only, so
* that A, B and CI reach transistor gates and nothing else (second review, C1).
.subckt fa_slice A B CI S CO VDD VSS
* input module: AN = !A, AI = !AN, BN = !B
mn_an AN A VSS VSS sg13_lv_nmos w={wni} nf={fni}
mp_an AN A VDD VDD sg13_lv_pmos w={wpi} nf={fpi}
mn_ai AI AN VSS VSS sg13_lv_nmos w={wni} nf={fni}
mp_ai AI AN VDD VDD sg13_lv_pmos w={wpi} nf={fpi}
mn_bn BN B VSS VSS sg13_lv_nmos w={wni} nf={fni}
mp_bn BN B VDD VDD sg13_lv_pmos w={wpi} nf={fpi}
* module I: H = A ^ B and HN = !H. B = 0 passes AI to H and AN to HN, B = 1 passes AN to H
* and AI to HN; the cross-coupled pmos restore the high level that the nmos passes lose.
mn_h0 H BN AI VSS sg13_lv_nmos w={wnx} nf={fnx}
mn_h1 H B AN VSS sg13_lv_nmos w={wnx} nf={fnx}
mn_hn0 HN BN AN VSS sg13_lv_nmos w={wnx} nf={fnx}
mn_hn1 HN B AI VSS sg13_lv_nmos w={wnx} nf={fnx}
mp_h H HN VDD VDD sg13_lv_pmos w={wpr} nf={fpr}
mp_hn HN H VDD VDD sg13_lv_pmos w={wpr} nf={fpr}
* module II: CIN = !CI and CIB = !CIN; SN = H ? CIB : CIN through two transmission gates,
* and S = !SN
mn_cin CIN CI VSS VSS sg13_lv_nmos w={wnk} nf={fnk}
mp_cin CIN CI VDD VDD sg13_lv_pmos w={wpk} nf={fpk}
mn_cib CIB CIN VSS VSS sg13_lv_nmos w={wnk} nf={fnk}
mp_cib CIB CIN VDD VDD sg13_lv_pmos w={wpk} nf={fpk}
mn_t1 SN H CIB VSS sg13_lv_nmos w={wnt} nf={fnt}
mp_t1 SN HN CIB VDD sg13_lv_pmos w={wpt} nf={fpt}
mn_t0 SN HN CIN VSS sg13_lv_nmos w={wnt} nf={fnt}
mp_t0 SN H CIN VDD sg13_lv_pmos w={wpt} nf={fpt}
mn_s S SN VSS VSS sg13_lv_nmos w={wns} nf={fns}
mp_s S SN VDD VDD sg13_lv_pmos w={wps} nf={fps}
* module III: CON = !(A&B | A&BN&CI | AN&B&CI), three parallel branches in each network,
* CI next to CON in each three-high stack, then CO = !CON
mn_ab_a CON A n_ab VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_ab_b n_ab B VSS VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p2_ci CON CI n_p2c VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p2_bn n_p2c BN n_p2a VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p2_a n_p2a A VSS VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p1_ci CON CI n_p1c VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p1_b n_p1c B n_p1a VSS sg13_lv_nmos w={wnc} nf={fnc}
mn_p1_an n_p1a AN VSS VSS sg13_lv_nmos w={wnc} nf={fnc}
mp_ab_a CON A p_ab VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_ab_b p_ab B VDD VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p2_ci CON CI p_p2c VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p2_bn p_p2c BN p_p2a VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p2_a p_p2a A VDD VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p1_ci CON CI p_p1c VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p1_b p_p1c B p_p1a VDD sg13_lv_pmos w={wpc} nf={fpc}
mp_p1_an p_p1a AN VDD VDD sg13_lv_pmos w={wpc} nf={fpc}
mn_co CO CON VSS VSS sg13_lv_nmos w={wno} nf={fno}
mp_co CO CON VDD VDD sg13_lv_pmos w={wpo} nf={fpo}
.ends
