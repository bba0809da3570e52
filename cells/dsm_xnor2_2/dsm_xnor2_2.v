// =============================================================================
// dsm_xnor2_2.v  Model of the pass-transistor XNOR, by char/characterise.tcl
// =============================================================================

`timescale 1ns / 1ps

`celldefine
module dsm_xnor2_2 (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = ~(A^B);

  specify
    (A => Y) = (544.16, 321.00);
    (B => Y) = (660.37, 393.52);
  endspecify
endmodule
`endcelldefine
