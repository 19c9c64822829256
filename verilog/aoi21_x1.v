// aoi21_x1: written by fastcarrysizer.verilog from cells/aoi21_x1/cell.toml
`timescale 1ns/1ps
`celldefine
module aoi21_x1 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;

  assign Y = ~((A1 & A2) | B1);
endmodule
`endcelldefine
