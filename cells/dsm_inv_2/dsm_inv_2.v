// =============================================================================
// dsm_inv_2.v  Model of the drive-2 inverter, by char/characterise.tcl
// =============================================================================

`timescale 1ns / 1ps

`celldefine
module dsm_inv_2 (Y, A);
  output Y;
  input  A;

  assign Y = ~A;

  specify
    (A => Y) = (232.14, 109.02);
  endspecify
endmodule
`endcelldefine
