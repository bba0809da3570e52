# =============================================================================
# and2_sizing.tcl  Sizing bounds of dsm_and2_2
# =============================================================================

sizing::cell dsm_and2_2 {
    deck           bench/and2_sizing.sp
    table          cells/dsm_and2_2/sizing.rst
    swept          wstack
    names          {wstack "W stack" wn_inv "Wn inverter" wp_inv "Wp inverter" wpass "W pass"}
    fixed          {wn_inv 1.200 wp_inv 0.420 wpass 0.420}
    figures        {vdd_mv high_mv low_mv stack_na ref_na swing_pct}
    rule           {$stack_na >= $ref_na}
    rule_corners   {tt}
    rule_text      "lets the stack source as much current as one least-width pfet"
    full           {$swing_pct >= 90.0}
    full_text      "Levels are full when the swing, the least of the high level and VDD less the low level over the four vectors, is at least 90 % of VDD."
    sweep_columns  {
        {"Stack (nA)"  {$stack_na}  "%.2f"}
        {"Pfet (nA)"   {$ref_na}    "%.2f"}
        {"Swing (%)"   {$swing_pct} "%.2f"}
    }
    corner_columns {
        {"Stack (nA)"  {$stack_na}  "%.2f"}
        {"High (mV)"   {$high_mv}   "%.1f"}
        {"Low (mV)"    {$low_mv}    "%.3f"}
        {"Swing (%)"   {$swing_pct} "%.2f"}
    }
    devices        {wn_inv {XN0 XN1 XN2} wp_inv {XP0 XP1 XP2} wpass {XN3 XP3 XN4 XN5}
                    wstack {XP4 XP5}}
    layout         {wn_inv inverter_nfet_width wp_inv inverter_pfet_width wpass pass_width
                    wstack stack_width}
    words {
The bench holds the circuit of dsm_and2_2 with both inputs driven by least-width
inverters (0.42 um each), the weakest driver of the library, and finds the operating
point of each of the four input vectors. The inverters AN, BN and BP take the
finger of dsm_inv_2, whose own sizing puts their switching point near VDD/2, and the
pass devices n1, p1, n2 and n3 stay at the least width.

The high output comes from the series pair p3 and p4, which is widened by its
simulated current. Both stack devices share one width, and the stack must source at
least the current of one least-width pfet, the pull-up of a dsm_inv_2 finger, into
an output held at VDD/2 at tt.
    }
}
