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
    (A => Y) = (281.04, 303.04);
    (B => Y) = (292.13, 360.85);
  endspecify
endmodule
`endcelldefine
