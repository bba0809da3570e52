# =============================================================================
# inv2_sizing.tcl  Sizing bounds of dsm_inv_2
# =============================================================================

sizing::cell dsm_inv_2 {
    deck           bench/inv2_sizing.sp
    table          cells/dsm_inv_2/sizing.rst
    swept          wn
    names          {wn Wn wp Wp}
    fixed          {wp 0.420}
    figures        {vdd_mv vm_mv vol_mv voh_mv}
    rule           {abs($vm_mv - $vdd_mv / 2.0) <= 10.0}
    rule_corners   {tt}
    rule_text      "puts the switching point VM within 10 mV of VDD/2"
    full           {$voh_mv >= 0.9 * $vdd_mv && $vol_mv <= 0.1 * $vdd_mv}
    full_text      "Levels are full when VOH is at least 0.9 VDD and VOL at most 0.1 VDD."
    sweep_columns  {
        {"VM (mV)"    {$vm_mv}                "%.1f"}
        {"VM - VDD/2" {$vm_mv - $vdd_mv / 2.0} "%+.1f mV"}
    }
    corner_columns {
        {"VM (mV)"    {$vm_mv}  "%.1f"}
        {"VOL (mV)"   {$vol_mv} "%.3f"}
        {"VOH (mV)"   {$voh_mv} "%.3f"}
    }
    devices        {wn {XN0 XN1} wp {XP0 XP1}}
    layout         {wn nfet_width wp pfet_width}
    words {
The bench holds one finger pair of dsm_inv_2. Both fingers of each device share A
and Y, so the pair has the switching point and levels of the cell. Wp stays at the
least width, and Wn is widened until the switching point sits near VDD/2.
    }
}
