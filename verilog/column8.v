// column8: written by fastcarrysizer.column from cells/column8/cell.toml
`ifndef FASTCARRY_COLUMN8_V
`define FASTCARRY_COLUMN8_V
`timescale 1ns/1ps
`include "slice_end.v"
`include "fa_slice.v"
`include "fa_slice_m.v"

module column8 (A0, A1, A2, A3, A4, A5, A6, A7, B0, B1, B2, B3, B4, B5, B6, B7, CI, S0, S1, S2, S3, S4, S5, S6, S7, CO);
  input A0, A1, A2, A3, A4, A5, A6, A7, B0, B1, B2, B3, B4, B5, B6, B7, CI;
  output S0, S1, S2, S3, S4, S5, S6, S7, CO;
  wire C0, C1, C2, C3, C4, C5, C6, C7;

  slice_end XEND (.CI(CI), .CO(C0));
  fa_slice XBIT0 (.A(A0), .B(B0), .CI(C0), .S(S0), .CO(C1));
  fa_slice_m XBIT1 (.A(A1), .B(B1), .CI(C1), .S(S1), .CO(C2));
  fa_slice XBIT2 (.A(A2), .B(B2), .CI(C2), .S(S2), .CO(C3));
  fa_slice_m XBIT3 (.A(A3), .B(B3), .CI(C3), .S(S3), .CO(C4));
  fa_slice XBIT4 (.A(A4), .B(B4), .CI(C4), .S(S4), .CO(C5));
  fa_slice_m XBIT5 (.A(A5), .B(B5), .CI(C5), .S(S5), .CO(C6));
  fa_slice XBIT6 (.A(A6), .B(B6), .CI(C6), .S(S6), .CO(C7));
  fa_slice_m XBIT7 (.A(A7), .B(B7), .CI(C7), .S(S7), .CO(CO));
endmodule
`endif
