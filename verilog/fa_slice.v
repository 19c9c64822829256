// fa_slice: written by fastcarrysizer.verilog from cells/fa_slice/cell.toml and lib/fastcarry_tt_1p20V_25C.lib
`ifndef FASTCARRY_FA_SLICE_V
`define FASTCARRY_FA_SLICE_V
`timescale 1ns/1ps
`celldefine
module fa_slice (S, CO, A, B, CI);
  output S, CO;
  input A, B, CI;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    if (~B & ~CI | B & CI) (A +=> S) = (0.343759, 0.357454);
    if (~B & CI | B & ~CI) (A -=> S) = (0.377435, 0.310316);
    if (~A & ~CI | A & CI) (B +=> S) = (0.239587, 0.314002);
    if (~A & CI | A & ~CI) (B -=> S) = (0.339719, 0.209002);
    if (~A & ~B | A & B) (CI +=> S) = (0.133618, 0.154795);
    if (~A & B | A & ~B) (CI -=> S) = (0.169799, 0.171966);
    (A +=> CO) = (0.14231, 0.184423);
    (B +=> CO) = (0.146184, 0.182095);
    (CI +=> CO) = (0.139326, 0.180171);
  endspecify
endmodule
`endcelldefine
`endif
