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
    (A => Y) = (238.32, 247.49);
    (B => Y) = (357.70, 255.90);
  endspecify
endmodule
`endcelldefine
