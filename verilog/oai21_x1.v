// oai21_x1: written by fastcarrysizer.verilog from cells/oai21_x1/cell.toml and lib/fastcarry_tt_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module oai21_x1 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;

  assign Y = ~((A1 | A2) & B1);

  specify
    (A1 -=> Y) = (0.0538192, 0.0422117);
    (A2 -=> Y) = (0.0493092, 0.0383553);
    (B1 -=> Y) = (0.0234866, 0.0349505);
  endspecify
endmodule
`endcelldefine
