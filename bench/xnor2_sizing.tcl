# =============================================================================
# xnor2_sizing.tcl  Sizing bounds of dsm_xnor2_2
# =============================================================================

sizing::swing_cell dsm_xnor2_2 {
    deck           bench/xnor2_sizing.sp
    table          cells/dsm_xnor2_2/sizing.rst
    swept          wn
    names          {wn "Wn" wp_an "Wp AN" wp "Wp path"}
    fixed          {wp_an 0.420 wp 0.420}
    drive {
        deck    bench/xnor2_drive.sp
        corners {tt ss}
        bound   1.2
        text    "keeps the rise and fall drive ratios at 1.2 or less"
    }
    full_text      "Levels are full when the swing, the least of the high level and VDD less the low level over the four vectors, is at least 90 % of VDD."
    devices        {wp_an {XP0A XP0B}
                    wn {XN0A XN0B XN1A XN1B XN1C XN1D XN2A XN2B XN2C XN2D XN3A XN3B XN3C XN3D XN4A XN4B XN4C XN4D}
                    wp {XP1A XP1B XP1C XP1D XP2A XP2B XP2C XP2D XP3A XP3B XP3C XP3D XP4A XP4B XP4C XP4D}}
    layout         {wp_an an_pfet_width wn nfet_width wp pfet_width}
    words {
The output of dsm_xnor2_2 is its pass node, so the cell meets the drive rule of
section 3.4 of the architecture by its widths alone. BN and BP drive the output
through the transmission gates, and each of the four is built of four fingers. The
falling edge is the harder one, because the inverter that the rule compares with
has 2.40 um of nfet against 0.84 um of pfet, so the sweep widens every nfet finger
of the cell together, and every pfet stays at the least width. AN has two fingers,
which share the row's diffusion and its nfet width. The sizing bound of the drive ratio is 1.2,
four percent inside the rule's 1.25, for the layout's parasitics and for the
difference between the bench's and the characteriser's input ramps.

The levels bench holds the circuit with both inputs driven by least-width
inverters (0.42 um each), the weakest driver of the library, and finds the operating
point of each of the four input vectors. The drive bench drives each input with a
straight ramp at the slew of the extracted dsm_inv_2 under a fan-out of four, and
compares the delay slope between 8 and 16 dsm_inv_2 inputs of load with that of
the extracted dsm_inv_2, for each sensitising state of each input.
    }
}
