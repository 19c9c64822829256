// fa_slice_m: written by fastcarrysizer.verilog from cells/fa_slice_m/cell.toml and lib/fastcarry_tt_1p20V_25C.lib
`ifndef FASTCARRY_FA_SLICE_M_V
`define FASTCARRY_FA_SLICE_M_V
`timescale 1ns/1ps
`celldefine
module fa_slice_m (S, CO, A, B, CI);
  output S, CO;
  input A, B, CI;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    if (~B & ~CI | B & CI) (A +=> S) = (0.354903, 0.365817);
    if (~B & CI | B & ~CI) (A -=> S) = (0.388746, 0.322059);
    if (~A & ~CI | A & CI) (B +=> S) = (0.241624, 0.310563);
    if (~A & CI | A & ~CI) (B -=> S) = (0.335955, 0.207751);
    if (~A & ~B | A & B) (CI +=> S) = (0.132496, 0.152702);
    if (~A & B | A & ~B) (CI -=> S) = (0.16827, 0.170367);
    (A +=> CO) = (0.139679, 0.182391);
    (B +=> CO) = (0.14017, 0.17512);
    (CI +=> CO) = (0.136915, 0.178662);
  endspecify
endmodule
`endcelldefine
`endif
