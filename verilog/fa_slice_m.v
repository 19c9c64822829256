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
    if (~B & ~CI | B & CI) (A +=> S) = (0.358221, 0.370567);
    if (~B & CI | B & ~CI) (A -=> S) = (0.397027, 0.326977);
    if (~A & ~CI | A & CI) (B +=> S) = (0.244374, 0.323678);
    if (~A & CI | A & ~CI) (B -=> S) = (0.352919, 0.209131);
    if (~A & ~B | A & B) (CI +=> S) = (0.134724, 0.155589);
    if (~A & B | A & ~B) (CI -=> S) = (0.173899, 0.17559);
    (A +=> CO) = (0.141629, 0.186669);
    (B +=> CO) = (0.143536, 0.18299);
    (CI +=> CO) = (0.144919, 0.1894);
  endspecify
endmodule
`endcelldefine
`endif
