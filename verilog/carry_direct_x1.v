// carry_direct_x1: written by fastcarrysizer.verilog from cells/carry_direct_x1/cell.toml
`timescale 1ns/1ps
`celldefine
module carry_direct_x1 (CO, A, B, CI);
  output CO;
  input A, B, CI;

  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
`endcelldefine
