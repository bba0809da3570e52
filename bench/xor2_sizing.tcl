# =============================================================================
# xor2_sizing.tcl  Sizing bounds of dsm_xor2_2
# =============================================================================

sizing::swing_cell dsm_xor2_2 {
    deck           bench/xor2_sizing.sp
    table          cells/dsm_xor2_2/sizing.rst
    swept          wpass
    names          {wpass "W pass" wn_inv "Wn inverter" wp_inv "Wp inverter"
                    wn_out "Wn output" wp_out "Wp output"}
    fixed          {wn_inv 1.200 wp_inv 0.420 wn_out 1.200 wp_out 0.420}
    drive {
        deck    bench/xor2_drive.sp
        corners {tt ss}
        bound   1.2
        text    "keeps the rise and fall drive ratios at 1.2 or less"
    }
    full_text      "Levels are full when the swing, the least of the high level and VDD less the low level over the four vectors, is at least 90 % of VDD."
    devices        {wn_inv {XN0 XN1 XN2} wp_inv {XP0 XP1 XP2} wpass {XN3 XP3 XN4 XP4}
                    wn_out {XN5A XN5B} wp_out {XP5A XP5B}}
    layout         {wn_inv inverter_nfet_width wp_inv inverter_pfet_width wpass pass_width
                    wn_out output_nfet_width wp_out output_pfet_width}
    words {
dsm_xor2_2 is the XNOR core of the first dsm_xnor2_2 followed by an output inverter
with the two fingers of dsm_inv_2, as section 4.3 of the architecture gives it. The
output inverter sets the drive, so the core keeps the widths that its levels need.
The sweep widens the four pass devices of the core, and the sizing bound of the
drive ratio is 1.2, four percent inside the rule's 1.25.

The levels bench holds the circuit with both inputs driven by least-width inverters
(0.42 um each), the weakest driver of the library, and finds the operating point of
each of the four input vectors. The drive bench drives each input with a straight
ramp at the slew of the extracted dsm_inv_2 under a fan-out of four, and compares
the delay slope between 8 and 16 dsm_inv_2 inputs of load with that of the extracted
dsm_inv_2, for each sensitising state of each input.
    }
}
