# =============================================================================
# buf4_sizing.tcl  Sizing bounds of dsm_buf_4
# =============================================================================

sizing::swing_cell dsm_buf_4 {
    deck           bench/buf4_sizing.sp
    table          cells/dsm_buf_4/sizing.rst
    swept          wp_in
    names          {wp_out "Wp output" wn "Wn" wp_in "Wp input"}
    fixed          {wn 1.200 wp_out 0.420}
    drive {
        deck    bench/buf4_drive.sp
        corners {tt ss}
        bound   0.6
        text    "keeps the rise and fall drive ratios at 0.6 or less"
    }
    full_text      "Levels are full when the swing, the least of the high level and VDD less the low level over both vectors, is at least 90 % of VDD."
    devices        {wn {XN0 XN1A XN1B XN1C XN1D} wp_in {XP0} wp_out {XP1A XP1B XP1C XP1D}}
    layout         {wn nfet_width wp_in input_pfet_width wp_out output_pfet_width}
    words {
dsm_buf_4 is an input inverter of one finger followed by an output inverter of
four dsm_inv_2 fingers, twice those of dsm_inv_2, for drive 4 under section 3.4 of
the architecture. Its limit is 1.25 x 2 / 4 = 0.625 times the drive resistance of
dsm_inv_2, and the sizing bound is 0.6, four percent inside. The output inverter
meets it on the rising edge with the dsm_inv_2 finger. Its falling edge waits on the
input inverter's pfet, which alone charges the four output gates, so the sweep
widens that pfet.

The levels bench drives the input from a least-width inverter (0.42 um each), the
weakest driver of the library, and finds the operating point of both input levels.
The drive bench drives the input with a straight ramp at the slew of the extracted
dsm_inv_2 under a fan-out of four, and compares the delay slope between 8 and 16
dsm_inv_2 inputs of load with that of the extracted dsm_inv_2.
    }
}
