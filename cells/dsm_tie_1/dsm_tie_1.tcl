# =============================================================================
# dsm_tie_1.tcl  Layout of the tie-high and tie-low cell
# =============================================================================

# Both devices are widened from 0.42 um until the tie_dc figures stay 25 %
# inside their 20 mV limit at all five process corners (see the datasheet).
namespace eval dsm_tie_1 {
    variable width 0.54
}

proc dsm_tie_1 {} {
    dsm::cell_begin dsm_tie_1 1.84
    set top [dsm::const row_height]
    set w   $dsm_tie_1::width

    # HI: pfet with its gate held at VGND
    set p [dsm::mos pfet 1.025 [expr {$top - 0.40 - $w}] $w {{c 0 4.93} g c}]
    lassign [lindex [dict get $p contacts] 1] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$top - 0.085}]
    lassign [lindex [dict get $p gates] 0] gx0 gx1
    set contact [dsm::poly_contact 1.28 0.60]
    lassign $contact cx0 cy0 cx1 cy1
    dsm::rect poly $gx0 $cy1 $gx1 [expr {$top - 0.40}]
    dsm::rect li1 $cx0 0.085 $cx1 $cy1
    lassign [lindex [dict get $p contacts] 0] x0 y0 x1 y1
    dsm::pin HI output [expr {$x0 - 0.08}] 4.40 [expr {$x1 + 0.08}] $y1

    # LO: nfet with its gate held at VPWR
    set n [dsm::mos nfet 0.135 0.40 $w {c g {c 0.51 9}}]
    lassign [lindex [dict get $n contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 0.085 $x1 [expr {$y1 + 0.08}]
    lassign [lindex [dict get $n gates] 0] gx0 gx1
    set contact [dsm::poly_contact 0.39 4.70]
    lassign $contact cx0 cy0 cx1 cy1
    dsm::rect poly $gx0 0.27 $gx1 $cy0
    dsm::rect li1 $cx0 $cy0 $cx1 [expr {$top - 0.085}]
    lassign [lindex [dict get $n contacts] 1] x0 y0 x1 y1
    dsm::pin LO output [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] 0.99
}
