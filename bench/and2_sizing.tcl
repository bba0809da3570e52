# =============================================================================
# and2_sizing.tcl  Sizing bounds of dsm_and2_2
# =============================================================================

sizing::swing_cell dsm_and2_2 {
    deck           bench/and2_sizing.sp
    table          cells/dsm_and2_2/sizing.rst
    swept          wpull
    names          {wpull "W pull" wn_inv "Wn inverter" wp_inv "Wp inverter" wpass "W pass"}
    fixed          {wn_inv 1.200 wp_inv 0.420 wpass 0.420}
    drive {
        deck    bench/and2_drive.sp
        corners {tt ss}
        bound   1.2
        text    "keeps the rise and fall drive ratios at 1.2 or less"
    }
    full_text      "Levels are full when the swing, the least of the high level and VDD less the low level over the four vectors, is at least 90 % of VDD."
    devices        {wn_inv {XN0 XN1 XN2} wp_inv {XP0 XP1 XP2} wpass {XP3 XN4}
                    wpull {XN3A XN3B XN5A XN5B XP4A XP4B XP5A XP5B}}
    layout         {wn_inv inverter_nfet_width wp_inv inverter_pfet_width wpass pass_width
                    wpull pull_width}
    words {
The output of dsm_and2_2 is its pass node, so the cell meets the drive rule of
section 3.4 of the architecture by its widths alone, and no output inverter hides the
restoring pull-up from the swing row and its fault. The falling output comes from n1
(A falling) or n3 (B falling) alone, and the rising one from the series pair p3 and
p4. Each of the four is built of two fingers of one width, which the sweep widens
from the least width. The inverters AN, BN and BP take the finger of dsm_inv_2, and
p1 and n2 stay at the least width. The sizing bound of the drive ratio is 1.2, four
percent inside the rule's 1.25, for the layout's parasitics and for the difference
between the bench's and the characteriser's input ramps.

The levels bench holds the circuit with both inputs driven by least-width inverters
(0.42 um each), the weakest driver of the library, and finds the operating point of
each of the four input vectors. The drive bench drives each input with a straight
ramp at the slew of the extracted dsm_inv_2 under a fan-out of four, and compares
the delay slope between 8 and 16 dsm_inv_2 inputs of load with that of the extracted
dsm_inv_2, for the sensitising state of each input.
    }
}
