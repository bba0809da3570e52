# =============================================================================
# fa2_sizing.tcl  Sizing bounds of dsm_fa_2
# =============================================================================

sizing::swing_cell dsm_fa_2 {
    deck           bench/fa2_sizing.sp
    table          cells/dsm_fa_2/sizing.rst
    swept          wpass
    names          {wpass "W pass" wn_inv "Wn inverter" wp_inv "Wp inverter"
                    wn_out "Wn output" wp_out "Wp output"}
    fixed          {wn_inv 1.200 wp_inv 0.420 wn_out 1.200 wp_out 0.420}
    drive {
        deck    bench/fa2_drive.sp
        corners {tt ss}
        bound   1.2
        text    "keeps the rise and fall drive ratios at 1.2 or less"
    }
    full_text      "Levels are full when the swing, the least of the high level and VDD less the low level over the eight vectors and both outputs, is at least 90 % of VDD."
    devices        {wn_inv {XN0 XN1 XN2 XN3 XN4 XN7} wp_inv {XP0 XP1 XP2 XP3 XP4 XP7}
                    wpass {XN5 XP5 XN6 XP6 XN8 XP8 XN9 XP9 XN10 XP10 XN11 XP11}
                    wn_out {XN12A XN12B XN13A XN13B} wp_out {XP12A XP12B XP13A XP13B}}
    layout         {wn_inv inverter_nfet_width wp_inv inverter_pfet_width wpass pass_width
                    wn_out output_nfet_width wp_out output_pfet_width}
    words {
dsm_fa_2 forms P with the XNOR core of dsm_xor2_2, passes CIN or CIP to SN under
P and PN, and passes AN or CIN to the inner carry node CON, as section 4.5 of the
architecture gives it. Output inverters with the two fingers of dsm_inv_2 restore S
and CO and set the drive, so the inverters inside the cell keep the widths of
dsm_inv_2's finger. The sweep widens the twelve pass devices together, and the
sizing bound of the drive ratio is 1.2, four percent inside the rule's 1.25.

The levels bench holds the circuit with the three inputs driven by least-width
inverters (0.42 um each), the weakest driver of the library, and finds the
operating point of each of the eight input vectors. The drive bench drives each
input with a straight ramp at the slew of the extracted dsm_inv_2 under a fan-out of
four, and compares the delay slope between 8 and 16 dsm_inv_2 inputs of load with
that of the extracted dsm_inv_2, for each sensitising state of each input and each
output that it moves.
    }
}
