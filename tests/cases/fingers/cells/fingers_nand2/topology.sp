* fingers_nand2: nmos in series (a gap without contacts), pmos in parallel (a contacted gap), each
* device with its own width
.subckt fingers_nand2 A B Y VDD VSS
mn_a Y A n1 VSS sg13_lv_nmos w={wna} nf={fna}
mn_b n1 B VSS VSS sg13_lv_nmos w={wnb} nf={fnb}
mp_a Y A VDD VDD sg13_lv_pmos w={wpa} nf={fpa}
mp_b Y B VDD VDD sg13_lv_pmos w={wpb} nf={fpb}
.ends
