// =============================================================================
// dsm_fill_1.v  Model of the filler, no logic, by char/characterise.tcl
// =============================================================================

`timescale 1ns / 1ps

`celldefine
module dsm_fill_1 ();
endmodule
`endcelldefine
