# =============================================================================
# xnor2_sizing.tcl  Sizing bounds of dsm_xnor2_2
# =============================================================================

sizing::cell dsm_xnor2_2 {
    deck           bench/xnor2_sizing.sp
    table          cells/dsm_xnor2_2/sizing.rst
    swept          wpass
    names          {wpass "W pass" wn_inv "Wn inverter" wp_inv "Wp inverter"}
    fixed          {wn_inv 1.200 wp_inv 0.420}
    figures        {vdd_mv high_mv low_mv swing_pct}
    rule           {$swing_pct >= 90.0}
    rule_corners   {tt ss ff sf fs}
    rule_text      "keeps the swing at 90 % or more"
    full           {$swing_pct >= 90.0}
    full_text      "Levels are full when the swing, the least of the high level and VDD less the low level over the four vectors, is at least 90 % of VDD."
    sweep_columns  {
        {"High (mV)" {$high_mv}   "%.1f"}
        {"Low (mV)"  {$low_mv}    "%.3f"}
        {"Swing (%)" {$swing_pct} "%.2f"}
    }
    corner_columns {
        {"High (mV)" {$high_mv}   "%.1f"}
        {"Low (mV)"  {$low_mv}    "%.3f"}
        {"Swing (%)" {$swing_pct} "%.2f"}
    }
    devices        {wn_inv {XN0 XN1 XN2} wp_inv {XP0 XP1 XP2} wpass {XN3 XP3 XN4 XP4}}
    layout         {wn_inv inverter_nfet_width wp_inv inverter_pfet_width wpass pass_width}
    words {
The bench holds the circuit of dsm_xnor2_2 with both inputs driven by least-width
inverters (0.42 um each), the weakest driver of the library, and finds the operating
point of each of the four input vectors. The inverters AN, BN and BP take the
finger of dsm_inv_2, whose own sizing puts their switching point near VDD/2. The four
pass devices share one width, which starts at the least width.
    }
}
