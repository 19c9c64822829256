// slice_end: written by fastcarrysizer.verilog from cells/slice_end/cell.toml and lib/fastcarry_tt_1p20V_25C.lib
`ifndef FASTCARRY_SLICE_END_V
`define FASTCARRY_SLICE_END_V
`timescale 1ns/1ps
`celldefine
module slice_end (CO, CI);
  output CO;
  input CI;

  assign CO = CI;

  specify
    (CI +=> CO) = (0.0555797, 0.0607782);
  endspecify
endmodule
`endcelldefine
`endif
