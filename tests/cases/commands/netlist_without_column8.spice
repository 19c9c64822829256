* a netlist of fa_slice alone, which has no column8
.subckt fa_slice A B CI CO S VDD VSS
.ends
