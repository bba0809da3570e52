# =============================================================================
# dsm_and2_2.tcl  Layout of the pass-transistor AND
# =============================================================================

# Finger widths come from the dsm_and2_2 sizing table of bench/sizing.tcl.
namespace eval dsm_and2_2 {
    variable inverter_nfet_width 1.20
    variable inverter_pfet_width 0.42
    variable pass_width          0.42
    variable stack_width         1.20
}

proc dsm_and2_2 {} {
    set wn  $dsm_and2_2::inverter_nfet_width
    set wp  $dsm_and2_2::inverter_pfet_width
    set wt  $dsm_and2_2::pass_width
    set ws  $dsm_and2_2::stack_width
    dsm::cell_begin dsm_and2_2 4.14
    set top [dsm::const row_height]
    set cap [dsm::const poly_endcap]
    set gate_offset [expr {[dsm::const licon_diff_enc] + [dsm::const licon_size] +
                           [dsm::const licon_gate_space]}]

    # Both rows stand 0.595 um in from the rails, so that the bus of A runs
    # under the nfets and the bus of BN over the pfets.
    set nbot       0.595
    set ptop       [expr {$top - $nbot}]
    set ntop_wide  [expr {$nbot + $wn}]
    set ntop_pass  [expr {$nbot + $wt}]
    set pbot_inv   [expr {$ptop - $wp}]
    set pbot_pass  [expr {$ptop - $wt}]
    set pbot_stack [expr {$ptop - $ws}]

    # poly contacts in the band between the rows
    set an_low  1.585
    set bn_low  1.985
    set a_pin   2.085
    set an_high 2.925
    set b_pin   2.985
    set bn_high 3.95

    # bars of Y and jogs of AN and A
    set y_low   1.14
    set an_jog  2.045
    set y_high  2.505
    set a_jog   3.40

    # -------------------------------------------------------------------------
    # Rows
    # -------------------------------------------------------------------------

    # nfets: BN B VGND BN, then BP A Y AN VGND BN Y, then AN A VGND. XN4
    # stands 0.075 um past the diffusion that XN2 needs beyond its gate, and
    # shares the BP contact with it.
    set inv_n [dsm::mos nfet 0.135 $nbot $wn {c g c g}]
    lassign [dict get $inv_n gates] g_xn1 g_xn2
    set pass_x [expr {[lindex [dict get $inv_n diff] 2] + 0.075 - $gate_offset}]
    set pass_n [dsm::mos nfet $pass_x $nbot $wt {c g c g c g c}]
    lassign [dict get $pass_n gates] g_xn4 g_xn3 g_xn5

    # pfets: BN B VPWR BN BP, then AN A VPWR, the stack, then Y A VGND
    set inv_p [dsm::mos pfet 0.135 $pbot_inv $wp {c g c g c}]
    set an_x  [expr {[lindex [dict get $inv_p diff] 2] + 0.27}]
    set an_p  [dsm::mos pfet $an_x $pbot_inv $wp {c g c}]
    set g_xp0 [lindex [dict get $an_p gates] 0]

    # The stack starts 0.075 um past XP0, so that its end columns stand
    # 0.115 um from the narrow gates beside it. XP3 keeps the same distance
    # from the stack and stands 0.09 um further out, which leaves room for the
    # pin contact of A.
    set stack_x [expr {[lindex $g_xp0 1] + 0.075}]
    set g_xp5   [list [expr {$stack_x + $gate_offset}] [expr {$stack_x + $gate_offset + 0.15}]]
    set g_xp4   [list [expr {[lindex $g_xp5 0] + 0.43}] [expr {[lindex $g_xp5 1] + 0.43}]]
    set a_x     [expr {[lindex $g_xp4 1] + 0.43}]
    set out_p   [dsm::mos pfet [expr {$a_x - $gate_offset}] $pbot_pass $wt {c g c}]
    set an_n    [dsm::mos nfet [expr {$a_x - $gate_offset}] $nbot $wn {c g c}]
    set g_a     [lindex [dict get $out_p gates] 0]

    # -------------------------------------------------------------------------
    # Rails
    # -------------------------------------------------------------------------

    set ground [list [lindex [dict get $inv_n contacts] 1] [lindex [dict get $pass_n contacts] 2]]
    set power  [list [lindex [dict get $inv_p contacts] 1] [lindex [dict get $an_p contacts] 1]]
    foreach column $ground {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 0.085 $x1 [expr {$y1 + 0.08}]
    }
    foreach column $power {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$top - 0.085}]
    }

    # VGND of XP3 over the VGND of XN0
    lassign [lindex [dict get $an_n contacts] 1] x0 y0 x1 y1
    lassign [lindex [dict get $out_p contacts] 1] px0 py0 px1 py1
    dsm::rect li1 $x0 0.085 $x1 [expr {$py1 + 0.08}]

    # -------------------------------------------------------------------------
    # Stack p3 and p4
    # -------------------------------------------------------------------------

    # XP5 (p4, gate AN) at VPWR and XP4 (p3, gate BN) at Y, with UP between
    # them. The end columns keep to the wide part of the diffusion, clear of
    # the narrow contacts of XP0 and XP3, and their li1 meets the VPWR strap of
    # XP0 and the Y strip of XP3.
    set column_top [expr {$pbot_inv - 0.045}]
    set stack [dsm::mos pfet $stack_x $pbot_stack $ws \
        [list [list c 0 $column_top] g c g [list c 0 $column_top]]]
    foreach column [dict get $stack contacts] {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
    }
    lassign [lindex [dict get $stack contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 $y1 $x1 [expr {$top - 0.085}]

    # -------------------------------------------------------------------------
    # A
    # -------------------------------------------------------------------------

    # bus under the nfets to XN4 and XN0
    lassign $g_xn4 x0 x1
    dsm::rect poly $x0 0.105 [lindex $g_a 1] 0.255
    dsm::rect poly $x0 0.105 $x1 [expr {$nbot - $cap}]
    dsm::rect poly [lindex $g_a 0] 0.105 [lindex $g_a 1] [expr {$nbot - $cap}]

    # XN4 to XP0, west of the other pass gates
    dsm::rect poly $x0 [expr {$ntop_pass + $cap}] $x1 [expr {$a_jog + 0.15}]
    dsm::rect poly $x0 $a_jog [lindex $g_xp0 1] [expr {$a_jog + 0.15}]
    dsm::rect poly [lindex $g_xp0 0] $a_jog [lindex $g_xp0 1] [expr {$pbot_inv - $cap}]

    # XN0 and XP3 on one line
    lassign $g_a x0 x1
    dsm::rect poly $x0 [expr {$ntop_wide + $cap}] $x1 [expr {$pbot_pass - $cap}]

    # pin on track row 6
    set cx [expr {$x0 - 0.17}]
    dsm::poly_contact $cx $a_pin
    dsm::pin A input [expr {[dsm::track_x 5] - 0.085}] [expr {$a_pin - 0.08}] \
        [expr {$cx + 0.17}] [expr {$a_pin + 0.25}]

    # -------------------------------------------------------------------------
    # B
    # -------------------------------------------------------------------------

    # XN1 and XP1 on one line, pin on the left edge
    lassign $g_xn1 x0 x1
    dsm::rect poly $x0 [expr {$ntop_wide + $cap}] $x1 [expr {$pbot_inv - $cap}]
    dsm::poly_contact 0.235 $b_pin
    dsm::pin B input [expr {[dsm::track_x 0] - 0.085}] 2.405 0.405 3.70

    # -------------------------------------------------------------------------
    # BN
    # -------------------------------------------------------------------------

    # XN2 and XP2 on one line
    lassign $g_xn2 x0 x1
    dsm::rect poly $x0 [expr {$ntop_wide + $cap}] $x1 [expr {$pbot_inv - $cap}]

    # drains over B, above and below the pin of B
    set cx [expr {$x0 - 0.01}]
    dsm::poly_contact $cx $bn_low
    dsm::poly_contact $cx $bn_high
    lassign [lindex [dict get $inv_n contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$bn_low + 0.25}]
    dsm::rect li1 $x0 [expr {$bn_low + 0.08}] [expr {$cx + 0.17}] [expr {$bn_low + 0.25}]
    lassign [lindex [dict get $inv_p contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$bn_high - 0.08}] $x1 [expr {$y1 + 0.08}]
    dsm::rect li1 $x0 [expr {$bn_high - 0.08}] [expr {$cx + 0.17}] [expr {$bn_high + 0.09}]

    # XN5 to XP4, east of the other pass gates. The line runs through the
    # stack on its own, so that XN5 keeps BN when the stack is taken out.
    lassign $g_xn5 x0 x1
    lassign $g_xp4 sx0 sx1
    dsm::rect poly $x0 [expr {$ntop_pass + $cap}] $sx1 [expr {$ntop_pass + $cap + 0.15}]
    dsm::rect poly $sx0 [expr {$ntop_pass + $cap}] $sx1 [expr {$top - 0.105}]

    # bus over the pfets from XP4 to XP2
    lassign $g_xn2 x0 x1
    dsm::rect poly $x0 [expr {$top - 0.255}] $sx1 [expr {$top - 0.105}]
    dsm::rect poly $x0 [expr {$ptop + $cap}] $x1 [expr {$top - 0.105}]

    # -------------------------------------------------------------------------
    # AN
    # -------------------------------------------------------------------------

    # XN3 to XP5, between the lines of A and BN
    lassign $g_xn3 x0 x1
    lassign $g_xp5 sx0 sx1
    dsm::rect poly $x0 [expr {$ntop_pass + $cap}] $x1 [expr {$an_jog + 0.15}]
    dsm::rect poly $x0 $an_jog $sx1 [expr {$an_jog + 0.15}]
    dsm::rect poly $sx0 $an_jog $sx1 [expr {$pbot_stack - $cap}]

    # drain of XN0, from the east across BN
    set cx [expr {$x1 - 0.015}]
    dsm::poly_contact $cx $an_low
    lassign [lindex [dict get $an_n contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$an_low + 0.17}]
    dsm::rect li1 $cx $an_low $x1 [expr {$an_low + 0.17}]

    # drain of XP0, from above across A
    set cx [expr {$sx0 - 0.01}]
    dsm::poly_contact $cx $an_high
    lassign [lindex [dict get $an_p contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 $an_high $x1 [expr {$y1 + 0.08}]
    dsm::rect li1 $x0 $an_high [expr {$cx + 0.17}] [expr {$an_high + 0.17}]

    # -------------------------------------------------------------------------
    # BP
    # -------------------------------------------------------------------------

    # strip clear of the contacts of BN
    lassign [lindex [dict get $pass_n contacts] 0] x0 ny0 x1 ny1
    set bx0 [expr {$x0 + 0.08}]
    set bx1 [expr {$x1 + 0.08}]
    dsm::rect li1 $x0 [expr {$ny0 - 0.08}] $bx1 [expr {$ny1 + 0.08}]
    lassign [lindex [dict get $inv_p contacts] 2] x0 py0 x1 py1
    dsm::rect li1 $x0 [expr {$py0 - 0.08}] $bx1 [expr {$py1 + 0.08}]
    dsm::rect li1 $bx0 [expr {$ny0 - 0.08}] $bx1 [expr {$py1 + 0.08}]

    # -------------------------------------------------------------------------
    # Y
    # -------------------------------------------------------------------------

    # drains of the pass nfets
    lassign [lindex [dict get $pass_n contacts] 1] x0 y0 x1 y1
    lassign [lindex [dict get $pass_n contacts] 3] ex0 ey0 ex1 ey1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$y_low + 0.17}]
    dsm::rect li1 $ex0 [expr {$ey0 - 0.08}] $ex1 [expr {$y_low + 0.17}]
    dsm::rect li1 $x0 $y_low $ex1 [expr {$y_low + 0.17}]

    # bar over the band to XP3 and the stack
    lassign [lindex [dict get $out_p contacts] 0] px0 py0 px1 py1
    dsm::rect li1 $x0 $y_high $px1 [expr {$y_high + 0.17}]
    dsm::rect li1 [expr {$px0 - 0.15}] $y_high $px1 [expr {$py1 + 0.08}]

    # The pin is 0.19 um wide, so that it covers the track at x = 1.61 um.
    dsm::pin Y output $x0 $y_low [expr {$x1 + 0.02}] [expr {$y_high + 0.17}]
}
