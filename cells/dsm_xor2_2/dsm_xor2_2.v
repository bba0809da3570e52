// =============================================================================
// dsm_xor2_2.v  Model of the XNOR core and output inverter XOR, by char/characterise.tcl
// =============================================================================

`timescale 1ns / 1ps

`celldefine
module dsm_xor2_2 (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = A^B;

  specify
    (A => Y) = (420.44, 372.89);
    (B => Y) = (496.12, 491.47);
  endspecify
endmodule
`endcelldefine
