// oai21_x1: written by fastcarrysizer.verilog from cells/oai21_x1/cell.toml and lib/fastcarry_tt_1p20V_25C.lib
`ifndef FASTCARRY_OAI21_X1_V
`define FASTCARRY_OAI21_X1_V
`timescale 1ns/1ps
`celldefine
module oai21_x1 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;

  assign Y = ~((A1 | A2) & B1);

  specify
    (A1 -=> Y) = (0.0538204, 0.0422113);
    (A2 -=> Y) = (0.0493006, 0.0383671);
    (B1 -=> Y) = (0.0234892, 0.0349372);
  endspecify
endmodule
`endcelldefine
`endif
