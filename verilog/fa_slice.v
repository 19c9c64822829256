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
    if (~B & ~CI | B & CI) (A +=> S) = (0.362082, 0.374387);
    if (~B & CI | B & ~CI) (A -=> S) = (0.401364, 0.329506);
    if (~A & ~CI | A & CI) (B +=> S) = (0.248626, 0.316171);
    if (~A & CI | A & ~CI) (B -=> S) = (0.34617, 0.212995);
    if (~A & ~B | A & B) (CI +=> S) = (0.134533, 0.154998);
    if (~A & B | A & ~B) (CI -=> S) = (0.174588, 0.177908);
    (A +=> CO) = (0.139866, 0.184604);
    (B +=> CO) = (0.146247, 0.186517);
    (CI +=> CO) = (0.146823, 0.195252);
  endspecify
endmodule
`endcelldefine
`endif
