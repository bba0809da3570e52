// =============================================================================
// dsm_buf_4.v  Model of the drive-4 buffer, by char/characterise.tcl
// =============================================================================

`timescale 1ns / 1ps

`celldefine
module dsm_buf_4 (Y, A);
  output Y;
  input  A;

  assign Y = A;

  specify
    (A => Y) = (216.61, 248.56);
  endspecify
endmodule
`endcelldefine
