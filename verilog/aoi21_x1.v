// aoi21_x1: written by fastcarrysizer.verilog from cells/aoi21_x1/cell.toml and lib/fastcarry_tt_1p20V_25C.lib
`ifndef FASTCARRY_AOI21_X1_V
`define FASTCARRY_AOI21_X1_V
`timescale 1ns/1ps
`celldefine
module aoi21_x1 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;

  assign Y = ~((A1 & A2) | B1);

  specify
    (A1 -=> Y) = (0.0473189, 0.0372659);
    (A2 -=> Y) = (0.0532153, 0.0409622);
    (B1 -=> Y) = (0.0435302, 0.0210226);
  endspecify
endmodule
`endcelldefine
`endif
