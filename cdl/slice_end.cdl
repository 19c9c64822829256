* slice_end, written by fastcarrysizer.topology from cells/slice_end
.SUBCKT slice_end CI CO VDD VSS
*.PININFO CI:I CO:O VDD:B VSS:B
MN_CIN CIN CI VSS VSS sg13_lv_nmos w=0.37u l=0.13u m=1
MP_CIN CIN CI VDD VDD sg13_lv_pmos w=0.56u l=0.13u m=1
MN_CO CO CIN VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MP_CO CO CIN VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
.ENDS
