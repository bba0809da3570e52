# =============================================================================
# dsm_xnor2_2.tcl  Layout of the pass-transistor XNOR
# =============================================================================

# Finger widths come from the dsm_xnor2_2 sizing table of bench/sizing.tcl.
namespace eval dsm_xnor2_2 {
    variable inverter_nfet_width 1.20
    variable inverter_pfet_width 0.42
    variable pass_width          0.42
}

proc dsm_xnor2_2 {} {
    set wn  $dsm_xnor2_2::inverter_nfet_width
    set wp  $dsm_xnor2_2::inverter_pfet_width
    set wt  $dsm_xnor2_2::pass_width
    dsm::cell_begin dsm_xnor2_2 3.22
    set top [dsm::const row_height]
    set cap [dsm::const poly_endcap]

    # Both rows stand 0.595 um in from the bottom and top edges, so that a poly
    # bus of A fits under each rail strap 0.21 um clear of the other end caps.
    set nbot 0.595
    set ptop [expr {$top - $nbot}]

    # poly contacts of AN and BN in the band between the rows
    set an_low  2.00
    set bn_mid  2.54
    set an_high 3.08
    set an_x    1.24

    # -------------------------------------------------------------------------
    # Rows
    # -------------------------------------------------------------------------

    # Terminals, left to right: AN A rail B BN pass Y pass BP BN rail. The pass
    # gates cross, AN then A in the nfets and A then AN in the pfets.
    set pass_x 1.45
    set n1 [dsm::mos nfet 0.135 $nbot $wn {c g c g}]
    set p1 [dsm::mos pfet 0.135 [expr {$ptop - $wp}] $wp {c g c g}]
    set n2 [dsm::mos nfet $pass_x $nbot $wt {c g c g}]
    set p2 [dsm::mos pfet $pass_x [expr {$ptop - $wt}] $wt {c g c g}]
    lassign [dict get $n1 gates] g1 g2
    lassign [dict get $n2 gates] g3 g4

    # BP's inverter starts 0.075 um from the last pass gate, the poly to
    # diffusion spacing, because its wider diffusion passes that gate's end cap.
    set bp_x [expr {[lindex $g4 1] + 0.075}]
    set n3 [dsm::mos nfet $bp_x $nbot $wn {c g c}]
    set p3 [dsm::mos pfet $bp_x [expr {$ptop - $wp}] $wp {c g c}]
    set g5 [lindex [dict get $n3 gates] 0]

    # B's inverter reaches BN's contacts through a diffusion bridge, which
    # leaves room above it for the poly contacts of AN.
    set bx0 [expr {[lindex $g2 1] + 0.22}]
    set bx1 [expr {$pass_x + 0.03}]
    dsm::rect ndiff $bx0 $nbot $bx1 [expr {$nbot + min($wn, $wt)}]
    dsm::rect pdiff $bx0 [expr {$ptop - min($wp, $wt)}] $bx1 $ptop

    set ntop_wide [expr {$nbot + $wn + $cap}]
    set ntop_pass [expr {$nbot + $wt + $cap}]
    set pbot_wide [expr {$ptop - $wp - $cap}]
    set pbot_pass [expr {$ptop - $wt - $cap}]

    # -------------------------------------------------------------------------
    # Rails
    # -------------------------------------------------------------------------

    foreach column [list [lindex [dict get $n1 contacts] 1] [lindex [dict get $n3 contacts] 1]] {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 0.085 $x1 [expr {$y1 + 0.08}]
    }
    foreach column [list [lindex [dict get $p1 contacts] 1] [lindex [dict get $p3 contacts] 1]] {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$top - 0.085}]
    }

    # -------------------------------------------------------------------------
    # A
    # -------------------------------------------------------------------------

    # A runs straight through its inverter, and reaches the pass nfet by a bus
    # under the nfets and the pass pfet by a bus over the pfets. The band
    # between the rows then carries only AN and BN to the pass gates.
    lassign $g1 x0 x1
    dsm::rect poly $x0 $ntop_wide $x1 $pbot_wide
    dsm::rect poly $x0 0.105 [lindex $g4 1] 0.255
    dsm::rect poly $x0 0.105 $x1 [expr {$nbot - $cap}]
    dsm::rect poly [lindex $g4 0] 0.105 [lindex $g4 1] [expr {$nbot - $cap}]
    dsm::rect poly $x0 [expr {$top - 0.255}] [lindex $g3 1] [expr {$top - 0.105}]
    dsm::rect poly $x0 [expr {$ptop + $cap}] $x1 [expr {$top - 0.105}]
    dsm::rect poly [lindex $g3 0] [expr {$ptop + $cap}] [lindex $g3 1] [expr {$top - 0.105}]

    # pin on track row 7
    set y [dsm::track_y 7]
    dsm::poly_contact 0.235 [expr {$y - 0.085}]
    dsm::pin A input 0.145 [expr {$y - 0.085}] 0.775 [expr {$y + 0.085}]

    # -------------------------------------------------------------------------
    # B
    # -------------------------------------------------------------------------

    lassign $g2 x0 x1
    dsm::rect poly $x0 $ntop_wide $x1 $pbot_wide
    dsm::poly_contact 0.82 3.62
    dsm::pin B input 0.605 3.485 0.99 3.995

    # -------------------------------------------------------------------------
    # AN
    # -------------------------------------------------------------------------

    # The drains of AN close a loop of li1 around the pin of A: a strip below
    # it, a strip above it and a column of two poly contacts to its right.
    set ax1 [expr {$an_x + 0.17}]
    lassign [lindex [dict get $n1 contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 2.215
    dsm::rect li1 $x0 2.045 $ax1 2.215
    lassign [lindex [dict get $p1 contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 2.885 $x1 [expr {$y1 + 0.08}]
    dsm::rect li1 $x0 2.885 $ax1 3.055
    dsm::poly_contact $an_x $an_low
    dsm::poly_contact $an_x $an_high
    dsm::rect li1 $an_x $an_low $ax1 [expr {$an_high + 0.17}]

    # lower contact to the pass nfet, upper contact to the pass pfet
    lassign $g3 x0 x1
    dsm::rect poly $ax1 [expr {$an_low + 0.01}] $x1 [expr {$an_low + 0.16}]
    dsm::rect poly $x0 $ntop_pass $x1 [expr {$an_low + 0.16}]
    lassign $g4 x0 x1
    dsm::rect poly $ax1 [expr {$an_high + 0.01}] $x1 [expr {$an_high + 0.16}]
    dsm::rect poly $x0 [expr {$an_high + 0.01}] $x1 $pbot_pass

    # -------------------------------------------------------------------------
    # BN
    # -------------------------------------------------------------------------

    # The column steps 0.09 um right between the rows to clear the contacts of
    # AN, and each step overlaps 0.17 um so that the li1 keeps its width across
    # the bend. A poly line runs from it under Y and BP to the gates of BN.
    lassign [lindex [dict get $n2 contacts] 0] x0 ny0 x1 ny1
    lassign [lindex [dict get $p2 contacts] 0] x0 py0 x1 py1
    set sx0 [expr {$x0 + 0.09}]
    set sx1 [expr {$x1 + 0.09}]
    dsm::rect li1 $x0 [expr {$ny0 - 0.08}] $x1 [expr {$ny1 + 0.08}]
    dsm::rect li1 $sx0 [expr {$ny1 - 0.09}] $sx1 [expr {$py0 + 0.09}]
    dsm::rect li1 $x0 [expr {$py0 - 0.08}] $x1 [expr {$py1 + 0.08}]
    dsm::poly_contact $sx0 $bn_mid
    lassign $g5 x0 x1
    dsm::rect poly $sx1 [expr {$bn_mid + 0.01}] $x1 [expr {$bn_mid + 0.16}]
    dsm::rect poly $x0 $ntop_wide $x1 $pbot_wide

    # -------------------------------------------------------------------------
    # BP and Y
    # -------------------------------------------------------------------------

    lassign [lindex [dict get $n3 contacts] 0] x0 ny0 x1 ny1
    lassign [lindex [dict get $p3 contacts] 0] x0 py0 x1 py1
    dsm::rect li1 $x0 [expr {$ny0 - 0.08}] $x1 [expr {$py1 + 0.08}]

    lassign [lindex [dict get $n2 contacts] 1] x0 ny0 x1 ny1
    lassign [lindex [dict get $p2 contacts] 1] x0 py0 x1 py1
    dsm::rect li1 $x0 [expr {$ny0 - 0.08}] $x1 [expr {$py1 + 0.08}]
    dsm::pin Y output $x0 1.785 [expr {[dsm::track_x 4] + 0.085}] 3.995
}
