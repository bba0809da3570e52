# =============================================================================
# dsm_tap_1.tcl  Layout of the well tap
# =============================================================================

# Two sites wide, so that the n-tap keeps its 0.18 um of n-well to either side
# even at the end of a row, where the tap also serves as the end cap.
proc dsm_tap_1 {} {
    dsm::cell_begin dsm_tap_1 0.92
    set top  [dsm::const row_height]
    set over [dsm::const implant_over]

    # p-tap to VGND, in its own psdm band
    lassign [dsm::tap ptap 0.375 0.315 0.545 0.745] x0 y0 x1 y1
    dsm::rect li1 $x0 0.085 $x1 [expr {$y1 + 0.08}]
    dsm::implant_band PSDM $over 0.87

    # n-tap to VPWR, in its own nsdm band
    lassign [dsm::tap ntap 0.375 [expr {$top - 0.745}] 0.545 [expr {$top - 0.315}]] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$top - 0.085}]
    dsm::implant_band NSDM [expr {$top - 0.87}] [expr {$top - $over}]
}
