# =============================================================================
# dsm_xor2_2.tcl  Layout of the XOR with an output inverter
# =============================================================================

# The drawing holds for pass devices from 0.42 um to 0.60 um.
namespace eval dsm_xor2_2 {
    variable inverter_nfet_width 1.20
    variable inverter_pfet_width 0.42
    variable pass_width          0.42
    variable output_nfet_width   1.20
    variable output_pfet_width   0.42
}

proc dsm_xor2_2 {} {
    set wn  $dsm_xor2_2::inverter_nfet_width
    set wp  $dsm_xor2_2::inverter_pfet_width
    set wt  $dsm_xor2_2::pass_width
    set won $dsm_xor2_2::output_nfet_width
    set wop $dsm_xor2_2::output_pfet_width
    dsm::cell_begin dsm_xor2_2 4.14
    set top [dsm::const row_height]
    set cap [dsm::const poly_endcap]

    # Both rows stand 0.595 um in from the bottom and top edges, so that a poly
    # bus of A fits under each rail strap 0.21 um clear of the other end caps.
    set nbot 0.595
    set ptop [expr {$top - $nbot}]

    # Heights in the band between the rows, from the bottom up. Each poly
    # contact or line east of B stands 0.21 um, the poly spacing, above the
    # one below it, and the upper line of AN stays 0.26 um under the end caps
    # of 0.60 um pass pfets.
    set an_x    1.24
    set an_low  1.985
    set bn_y    2.525
    set xn_y    2.885
    set b_y     3.145
    set bn_high 3.345
    set an_high 3.785

    # -------------------------------------------------------------------------
    # Rows
    # -------------------------------------------------------------------------

    # Terminals, left to right: AN A rail B BN pass XN pass BP BN rail XN Y XN
    # rail. The pass gates cross, AN then A in the nfets and A then AN in the
    # pfets.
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

    # The output inverter shares the rail contact of BP's inverter.
    set out_x [expr {[lindex [dict get $n3 contacts] 1 0] - [dsm::const licon_diff_enc]}]
    set n4 [dsm::mos nfet $out_x $nbot $won {c g c g c}]
    set p4 [dsm::mos pfet $out_x [expr {$ptop - $wop}] $wop {c g c g c}]
    lassign [dict get $n4 gates] g6 g7

    # B's inverter reaches BN's contacts through a diffusion bridge, which
    # leaves room above it for the poly contacts of AN.
    set bx0 [expr {[lindex $g2 1] + 0.22}]
    set bx1 [expr {$pass_x + 0.03}]
    dsm::rect ndiff $bx0 $nbot $bx1 [expr {$nbot + min($wn, $wt)}]
    dsm::rect pdiff $bx0 [expr {$ptop - min($wp, $wt)}] $bx1 $ptop

    set ntop_wide [expr {$nbot + $wn + $cap}]
    set ntop_pass [expr {$nbot + $wt + $cap}]
    set ntop_out  [expr {$nbot + $won + $cap}]
    set pbot_wide [expr {$ptop - $wp - $cap}]
    set pbot_pass [expr {$ptop - $wt - $cap}]
    set pbot_out  [expr {$ptop - $wop - $cap}]

    # -------------------------------------------------------------------------
    # Rails
    # -------------------------------------------------------------------------

    set ground [list [lindex [dict get $n1 contacts] 1] [lindex [dict get $n3 contacts] 1] \
        [lindex [dict get $n4 contacts] 2]]
    set power  [list [lindex [dict get $p1 contacts] 1] [lindex [dict get $p3 contacts] 1] \
        [lindex [dict get $p4 contacts] 2]]
    foreach column $ground {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 0.085 $x1 [expr {$y1 + 0.08}]
    }
    foreach column $power {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$top - 0.085}]
    }

    # -------------------------------------------------------------------------
    # A
    # -------------------------------------------------------------------------

    # A runs straight through its inverter, and reaches the pass nfet by a bus
    # under the nfets and the pass pfet by a bus over the pfets.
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
    dsm::pin A input 0.145 [expr {$y - 0.165}] 0.775 [expr {$y + 0.165}]

    # -------------------------------------------------------------------------
    # B
    # -------------------------------------------------------------------------

    # pin on track row 9, inside the loop of AN
    lassign $g2 x0 x1
    dsm::rect poly $x0 $ntop_wide $x1 $pbot_wide
    dsm::poly_contact 0.82 $b_y
    dsm::pin B input 0.145 [expr {$b_y - 0.08}] 0.99 [expr {$b_y + 0.25}]

    # -------------------------------------------------------------------------
    # AN
    # -------------------------------------------------------------------------

    # The drains of AN close a loop of li1 around the pins of A and B: a strip
    # below them, a strip above them and a column of two poly contacts to
    # their right.
    set ax1 [expr {$an_x + 0.17}]
    lassign [lindex [dict get $n1 contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$an_low + 0.17}]
    dsm::rect li1 $x0 $an_low $ax1 [expr {$an_low + 0.17}]
    lassign [lindex [dict get $p1 contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 $an_high $x1 [expr {$y1 + 0.08}]
    dsm::rect li1 $x0 $an_high $ax1 [expr {$an_high + 0.17}]
    dsm::poly_contact $an_x $an_low
    dsm::poly_contact $an_x $an_high
    dsm::rect li1 $an_x $an_low $ax1 [expr {$an_high + 0.17}]

    # lower contact to the pass nfet, upper contact to the pass pfet
    lassign $g3 x0 x1
    dsm::rect poly $ax1 [expr {$an_low - 0.08}] $x1 [expr {$an_low + 0.07}]
    dsm::rect poly $x0 $ntop_pass $x1 [expr {$an_low + 0.07}]
    lassign $g4 x0 x1
    dsm::rect poly $ax1 [expr {$an_high - 0.08}] $x1 [expr {$an_high + 0.07}]
    dsm::rect poly $x0 [expr {$an_high - 0.08}] $x1 $pbot_pass

    # -------------------------------------------------------------------------
    # BN
    # -------------------------------------------------------------------------

    # The column steps 0.09 um right between the rows to clear the contacts of
    # AN, and each step overlaps 0.17 um so that the li1 keeps its width across
    # the bend. Its poly contact feeds the gates of BN by one line under the
    # poly contact of XN and one over it, so that XN crosses the gate column.
    lassign [lindex [dict get $n2 contacts] 0] x0 ny0 x1 ny1
    lassign [lindex [dict get $p2 contacts] 0] x0 py0 x1 py1
    set sx0 [expr {$x0 + 0.09}]
    set sx1 [expr {$x1 + 0.09}]
    dsm::rect li1 $x0 [expr {$ny0 - 0.08}] $x1 [expr {$ny1 + 0.08}]
    dsm::rect li1 $sx0 [expr {$ny1 - 0.09}] $sx1 [expr {$py0 + 0.09}]
    dsm::rect li1 $x0 [expr {$py0 - 0.08}] $x1 [expr {$py1 + 0.08}]
    dsm::poly_contact $sx0 $bn_y
    lassign $g5 x0 x1
    dsm::rect poly $sx1 [expr {$bn_y - 0.08}] $x1 [expr {$bn_y + 0.07}]
    dsm::rect poly $x0 $ntop_wide $x1 [expr {$bn_y + 0.07}]
    dsm::rect poly $sx0 $bn_y [expr {$sx0 + 0.15}] [expr {$bn_high + 0.15}]
    dsm::rect poly $sx0 $bn_high $x1 [expr {$bn_high + 0.15}]
    dsm::rect poly $x0 $bn_high $x1 $pbot_wide

    # -------------------------------------------------------------------------
    # XN
    # -------------------------------------------------------------------------

    # The pass node reaches the output gates by a poly contact beside its
    # column and a line that crosses BP, and the gate column of BN between
    # the two lines of BN.
    lassign [lindex [dict get $n2 contacts] 1] x0 ny0 x1 ny1
    lassign [lindex [dict get $p2 contacts] 1] x0 py0 x1 py1
    dsm::rect li1 $x0 [expr {$ny0 - 0.08}] $x1 [expr {$py1 + 0.08}]
    set xn_x [expr {$x1 - 0.02}]
    dsm::poly_contact $xn_x $xn_y
    dsm::rect li1 $x0 [expr {$xn_y - 0.08}] [expr {$xn_x + 0.17}] [expr {$xn_y + 0.25}]
    dsm::rect poly [expr {$xn_x + 0.17}] [expr {$xn_y - 0.08}] [lindex $g7 1] [expr {$xn_y + 0.07}]
    foreach gate [list $g6 $g7] {
        lassign $gate x0 x1
        dsm::rect poly $x0 $ntop_out $x1 $pbot_out
    }

    # -------------------------------------------------------------------------
    # BP
    # -------------------------------------------------------------------------

    lassign [lindex [dict get $n3 contacts] 0] x0 ny0 x1 ny1
    lassign [lindex [dict get $p3 contacts] 0] x0 py0 x1 py1
    dsm::rect li1 $x0 [expr {$ny0 - 0.08}] $x1 [expr {$py1 + 0.08}]

    # -------------------------------------------------------------------------
    # Y
    # -------------------------------------------------------------------------

    # The pin widens over track column 7 between the rail contacts beside it.
    lassign [lindex [dict get $n4 contacts] 1] x0 ny0 x1 ny1
    lassign [lindex [dict get $p4 contacts] 1] x0 py0 x1 py1
    dsm::rect li1 $x0 [expr {$ny0 - 0.08}] $x1 [expr {$py1 + 0.08}]
    set low  [expr {[lindex [dict get $n4 contacts] 2 3] + 0.08 + 0.17}]
    set high [expr {[lindex [dict get $p4 contacts] 2 1] - 0.08 - 0.17}]
    dsm::pin Y output $x0 $low [expr {[dsm::track_x 7] + 0.085}] $high
}
