`timescale 1ns/1ps
`celldefine
module slice_end (CO, CI);
  output CO;
  input CI;

  assign CO = CI;

  specify
    (CI +=> CO) = (0.061, 0.054);
  endspecify
endmodule
`endcelldefine
