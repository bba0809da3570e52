// =============================================================================
// dsm_tap_1.v  Model of the well tap, no logic, by char/characterise.tcl
// =============================================================================

`timescale 1ns / 1ps

`celldefine
module dsm_tap_1 ();
endmodule
`endcelldefine
