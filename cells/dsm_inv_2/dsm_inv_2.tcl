# =============================================================================
# dsm_inv_2.tcl  Layout of the drive-2 inverter
# =============================================================================

# Finger widths come from the dsm_inv_2 sizing table of bench/sizing.tcl.
namespace eval dsm_inv_2 {
    variable nfet_width 1.20
    variable pfet_width 0.42
}

proc dsm_inv_2 {} {
    set wn $dsm_inv_2::nfet_width
    set wp $dsm_inv_2::pfet_width
    dsm::cell_begin dsm_inv_2 1.38
    set top [dsm::const row_height]

    # fingers: source, gate, drain, gate, source
    set n [dsm::mos nfet 0.135 0.40 $wn {c g {c 0.51 9} g c}]
    set p [dsm::mos pfet 0.135 [expr {$top - 0.40 - $wp}] $wp {c g {c 0 4.93} g c}]

    # sources to the rails
    foreach column [list {*}[lrange [dict get $n contacts] 0 0] {*}[lrange [dict get $n contacts] 2 2]] {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 0.085 $x1 [expr {$y1 + 0.08}]
    }
    foreach column [list {*}[lrange [dict get $p contacts] 0 0] {*}[lrange [dict get $p contacts] 2 2]] {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$top - 0.085}]
    }

    # gates joined by a poly bar to the input contact
    foreach gate [dict get $n gates] {
        lassign $gate x0 x1
        dsm::rect poly $x0 [expr {0.40 - 0.13}] $x1 [expr {$top - 0.40 + 0.13}]
    }
    set contact [dsm::poly_contact 0.235 [expr {[dsm::track_y 7] - 0.085}]]
    lassign $contact cx0 cy0 cx1 cy1
    dsm::rect poly $cx0 [expr {$cy0 - 0.08}] [lindex [dict get $n gates] end 1] [expr {$cy1 + 0.08}]
    dsm::pin A input 0.145 [expr {$cy0 - 0.08}] $cx1 [expr {$cy1 + 0.08}]

    # drains joined on li1
    lassign [lindex [dict get $n contacts] 1] dx0 ny0 dx1 ny1
    lassign [lindex [dict get $p contacts] 1] dx0 py0 dx1 py1
    dsm::rect li1 [expr {$dx0 - 0.08}] $ny0 [expr {$dx1 + 0.08}] $ny1
    dsm::rect li1 [expr {$dx0 - 0.08}] $py0 [expr {$dx1 + 0.08}] $py1
    dsm::pin Y output $dx0 $ny0 $dx1 $py1
}
