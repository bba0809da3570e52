// =============================================================================
// dsm_and2_2.v  Model of the pass-transistor AND, by char/characterise.tcl
// =============================================================================

`timescale 1ns / 1ps

`celldefine
module dsm_and2_2 (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = A&B;

  specify
    (A => Y) = (356.26, 314.57);
    (B => Y) = (381.04, 359.45);
  endspecify
endmodule
`endcelldefine
