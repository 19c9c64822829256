* fingers_nor2: pmos in series (a gap without contacts), nmos in parallel (a contacted gap), each
* device with its own width
.subckt fingers_nor2 A B Y VDD VSS
mn_a Y A VSS VSS sg13_lv_nmos w={wna} nf={fna}
mn_b Y B VSS VSS sg13_lv_nmos w={wnb} nf={fnb}
mp_a Y A p1 VDD sg13_lv_pmos w={wpa} nf={fpa}
mp_b p1 B VDD VDD sg13_lv_pmos w={wpb} nf={fpb}
.ends
