// fa_slice: written by fastcarrysizer.verilog from cells/fa_slice/cell.toml and lib/fastcarry_tt_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module fa_slice (S, CO, A, B, CI);
  output S, CO;
  input A, B, CI;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    if (~B & ~CI | B & CI) (A +=> S) = (0.352052, 0.358748);
    if (~B & CI | B & ~CI) (A -=> S) = (0.385901, 0.314112);
    if (~A & ~CI | A & CI) (B +=> S) = (0.253017, 0.306705);
    if (~A & CI | A & ~CI) (B -=> S) = (0.338875, 0.218822);
    if (~A & ~B | A & B) (CI +=> S) = (0.133324, 0.154635);
    if (~A & B | A & ~B) (CI -=> S) = (0.169527, 0.171679);
    (A +=> CO) = (0.13902, 0.181676);
    (B +=> CO) = (0.144995, 0.18171);
    (CI +=> CO) = (0.137972, 0.178697);
  endspecify
endmodule
`endcelldefine
