// carry_direct_x1: written by fastcarrysizer.verilog from cells/carry_direct_x1/cell.toml and lib/fastcarry_tt_1p20V_25C.lib
`ifndef FASTCARRY_CARRY_DIRECT_X1_V
`define FASTCARRY_CARRY_DIRECT_X1_V
`timescale 1ns/1ps
`celldefine
module carry_direct_x1 (CO, A, B, CI);
  output CO;
  input A, B, CI;

  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    (A +=> CO) = (0.113151, 0.146938);
    (B +=> CO) = (0.119137, 0.156218);
    (CI +=> CO) = (0.125502, 0.164905);
  endspecify
endmodule
`endcelldefine
`endif
