* slice_end: CO = CI, the carry-in driver at the bottom of a column
* The second inverter has the width of fa_slice's CO inverter, so that bit 0's CI has the slew of
* every other bit's.
.subckt slice_end CI CO VDD VSS
mn_cin CIN CI VSS VSS sg13_lv_nmos w={wni} nf={fni}
mp_cin CIN CI VDD VDD sg13_lv_pmos w={wpi} nf={fpi}
mn_co CO CIN VSS VSS sg13_lv_nmos w={wno} nf={fno}
mp_co CO CIN VDD VDD sg13_lv_pmos w={wpo} nf={fpo}
.ends
