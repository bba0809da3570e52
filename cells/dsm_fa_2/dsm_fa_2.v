// =============================================================================
// dsm_fa_2.v  Model of the pass-transistor full adder, by char/characterise.tcl
// =============================================================================

`timescale 1ns / 1ps

`celldefine
module dsm_fa_2 (S, CO, A, B, CI);
  output S;
  output CO;
  input  A;
  input  B;
  input  CI;

  assign S = A^B^CI;
  assign CO = (A&B)|(A&CI)|(B&CI);

  specify
    (A => S) = (788.74, 721.21);
    (B => S) = (786.35, 785.47);
    (CI => S) = (588.37, 522.60);
    (A => CO) = (690.60, 668.58);
    (B => CO) = (758.33, 823.06);
    (CI => CO) = (362.95, 568.13);
  endspecify
endmodule
`endcelldefine
