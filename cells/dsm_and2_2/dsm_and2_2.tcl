# =============================================================================
# dsm_and2_2.tcl  Layout of the pass-transistor AND
# =============================================================================

# Finger widths come from the dsm_and2_2 sizing table of bench/sizing.tcl.
namespace eval dsm_and2_2 {
    variable inverter_nfet_width 1.20
    variable inverter_pfet_width 0.42
    variable pass_width          0.42
    variable pull_width          1.08
}

proc dsm_and2_2 {} {
    set wn  $dsm_and2_2::inverter_nfet_width
    set wp  $dsm_and2_2::inverter_pfet_width
    set wt  $dsm_and2_2::pass_width
    set wl  $dsm_and2_2::pull_width
    dsm::cell_begin dsm_and2_2 5.06
    set top [dsm::const row_height]
    set gate_offset [expr {[dsm::const licon_diff_enc] + [dsm::const licon_size] +
                           [dsm::const licon_gate_space]}]

    # Both rows stand 0.595 um in from the rails, so that the bus of A runs
    # under the nfets. p1 sits low in the n-well, under XP0.
    set nbot      0.595
    set ptop      [expr {$top - $nbot}]
    set pbot_inv  [expr {$ptop - $wp}]
    set pbot_pull [expr {$ptop - $wl}]
    set pbot_p1   [expr {[dsm::const nwell_y] + [dsm::const nwell_pdiff_enc]}]

    # The band between the rows is laid out for pull fingers up to 1.50 um,
    # the top of the sizing range, so that pull_width moves without a redraw.
    set bar       2.17
    set y_bar     [expr {[dsm::track_y 7] - 0.085}]
    set up_low    2.805
    set up_high   4.75

    # poly contacts
    set an_low    1.11
    set bn_low    1.985
    set b_pin     [expr {[dsm::track_y 8] - 0.085}]
    set a_pin     3.555
    set bn_high   4.02

    # -------------------------------------------------------------------------
    # Rows
    # -------------------------------------------------------------------------

    # XN0, p1 and XP0 on the line of A at the west edge, rail contacts west
    set an_n  [dsm::mos nfet 0.135 $nbot $wn {c g c}]
    set p1    [dsm::mos pfet 0.135 $pbot_p1 $wt {c g c}]
    set an_p  [dsm::mos pfet 0.135 $pbot_inv $wp {c g c}]
    set g_a   [lindex [dict get $an_n gates] 0]

    # A channel for the poly of AN separates the pull rows from the line of
    # A. Its poly contacts keep 0.235 um from the p-diffusion on either side
    # (licon.9 with psdm.5a), which sets the channel width.
    set an_x   [expr {[lindex [dict get $an_n diff] 2] + 0.235}]
    set pull_x [expr {$an_x + [dsm::const licon_size] + 0.235}]

    # nfets: Y AN VGND AN Y BN VGND BN, then Y A BP, then BP BN VGND B BN.
    # XN4 stands 0.075 um past the diffusion of the last pull finger, so the
    # contact of Y that they share sits in the narrow diffusion, one square
    # high. XN2 starts 0.075 um past the gate of XN4.
    set pull_n [dsm::mos nfet $pull_x $nbot $wl {c g c g c g c g}]
    lassign [dict get $pull_n gates] g_n3a g_n3b g_n5a g_n5b
    set pass_x [expr {[lindex [dict get $pull_n diff] 2] + 0.075 - $gate_offset}]
    set pass_n [dsm::mos nfet $pass_x $nbot $wt {c g}]
    set g_n4   [lindex [dict get $pass_n gates] 0]
    set inv_x  [expr {[lindex $g_n4 1] + 0.075}]
    set inv_n  [dsm::mos nfet $inv_x $nbot $wn {c g c g c}]
    lassign [dict get $inv_n gates] g_bn g_b

    # pfets over XN2 and XN1: BP BN VPWR B BN
    set inv_p  [dsm::mos pfet $inv_x $pbot_inv $wp {c g c g c}]

    # -------------------------------------------------------------------------
    # Rails
    # -------------------------------------------------------------------------

    set ground [list [lindex [dict get $pull_n contacts] 1] [lindex [dict get $pull_n contacts] 3] \
        [lindex [dict get $inv_n contacts] 1]]
    set power  [list [lindex [dict get $an_p contacts] 0] [lindex [dict get $inv_p contacts] 1]]
    foreach column $ground {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 0.085 $x1 [expr {$y1 + 0.08}]
    }
    foreach column $power {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$top - 0.085}]
    }

    # VGND of p1 over the VGND of XN0
    lassign [lindex [dict get $p1 contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 0.085 $x1 [expr {$y1 + 0.08}]

    # -------------------------------------------------------------------------
    # Stack p3 and p4
    # -------------------------------------------------------------------------

    # UP AN VPWR AN UP BN Y BN UP over the pull nfets, so that each gate line
    # runs straight through the band. UP joins under the VPWR column and over
    # the Y column, which stops short of the upper join.
    set stack [dsm::mos pfet $pull_x $pbot_pull $wl \
        [list c g c g c g [list c 0 [expr {$up_high - 0.25}]] g c]]
    foreach gate [dict get $stack gates] {
        lassign $gate x0 x1
        dsm::rect poly $x0 $bar $x1 $pbot_pull
    }
    lassign [dict get $stack contacts] up1 vpwr up3 y4 up5

    # UP
    lassign $up1 x0 y0 x1 y1
    dsm::rect li1 $x0 $up_low $x1 [expr {$y1 + 0.08}]
    lassign $up3 x0 y0 x1 y1
    dsm::rect li1 $x0 $up_low $x1 [expr {$up_high + 0.17}]
    dsm::rect li1 [lindex $up1 0] $up_low $x1 [expr {$up_low + 0.17}]
    lassign $up5 x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$up_high + 0.17}]
    dsm::rect li1 [lindex $up3 0] $up_high $x1 [expr {$up_high + 0.17}]

    # VPWR and Y
    lassign $vpwr x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$top - 0.085}]
    lassign $y4 x0 y0 x1 y1
    dsm::rect li1 $x0 $y_bar $x1 [expr {$y1 + 0.08}]

    # -------------------------------------------------------------------------
    # A
    # -------------------------------------------------------------------------

    # XN0, p1 and XP0 on one line, down to a bus under the nfets to XN4
    lassign $g_a x0 x1
    dsm::rect poly $x0 0.105 $x1 [expr {$ptop + [dsm::const poly_endcap]}]
    dsm::rect poly $x0 0.105 [lindex $g_n4 1] 0.255
    dsm::rect poly [lindex $g_n4 0] 0.105 [lindex $g_n4 1] $nbot

    # pin on track rows 10 and 11, between p1 and XP0
    set cx [expr {$x0 - 0.165}]
    dsm::poly_contact $cx $a_pin
    dsm::pin A input [expr {[dsm::track_x 0] - 0.085}] [expr {$a_pin - 0.08}] \
        [expr {$cx + 0.17}] [expr {[dsm::track_y 11] + 0.085}]

    # -------------------------------------------------------------------------
    # AN
    # -------------------------------------------------------------------------

    # channel line from the drain of XN0 to the drain of XP0
    set an_high [lindex [dict get $an_p contacts] 1 1]
    set px0 [expr {$an_x + 0.01}]
    set px1 [expr {$an_x + 0.16}]
    dsm::poly_contact $an_x $an_low
    dsm::poly_contact $an_x $an_high
    dsm::rect poly $px0 $an_low $px1 [expr {$an_high + 0.17}]

    lassign [lindex [dict get $an_n contacts] 1] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
    dsm::rect li1 $x0 $an_low [expr {$an_x + 0.17}] [expr {$an_low + 0.17}]
    lassign [lindex [dict get $an_p contacts] 1] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
    dsm::rect li1 $x0 $an_high [expr {$an_x + 0.17}] [expr {$an_high + 0.17}]

    # bar across the band to n1
    dsm::rect poly $px0 $bar [lindex $g_n3b 1] [expr {$bar + 0.15}]
    foreach gate [list $g_n3a $g_n3b] {
        lassign $gate x0 x1
        dsm::rect poly $x0 [expr {$nbot + $wl}] $x1 [expr {$bar + 0.15}]
    }

    # -------------------------------------------------------------------------
    # B
    # -------------------------------------------------------------------------

    # XN1 and XP1 on one line, pin at the east edge on track rows 8 and 9
    lassign $g_b x0 x1
    dsm::rect poly $x0 [expr {$nbot + $wn}] $x1 $pbot_inv
    dsm::poly_contact $x1 $b_pin
    dsm::pin B input $x1 [expr {$b_pin - 0.08}] [expr {[dsm::track_x 10] + 0.085}] \
        [expr {[dsm::track_y 9] + 0.085}]

    # -------------------------------------------------------------------------
    # BN
    # -------------------------------------------------------------------------

    # XN2 and XP2 on one line, with a contact under and over the pin of B
    lassign $g_bn x0 x1
    dsm::rect poly $x0 [expr {$nbot + $wn}] $x1 $pbot_inv
    set cx [expr {($x0 + $x1 - [dsm::const licon_size]) / 2.0}]
    dsm::poly_contact $cx $bn_low
    dsm::poly_contact $cx $bn_high

    # drains at the east edge, across the line of B
    lassign [lindex [dict get $inv_n contacts] 2] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$bn_low + 0.17}]
    dsm::rect li1 $cx $bn_low $x1 [expr {$bn_low + 0.17}]
    lassign [lindex [dict get $inv_p contacts] 2] x0 y0 x1 y1
    dsm::rect li1 $x0 $bn_high $x1 [expr {$y1 + 0.08}]
    dsm::rect li1 $cx $bn_high $x1 [expr {$bn_high + 0.17}]

    # bar across the band to n3, over XN4
    dsm::rect poly [lindex $g_n5a 0] $bar [lindex $g_bn 1] [expr {$bar + 0.15}]
    foreach gate [list $g_n5a $g_n5b] {
        lassign $gate x0 x1
        dsm::rect poly $x0 [expr {$nbot + $wl}] $x1 [expr {$bar + 0.15}]
    }

    # -------------------------------------------------------------------------
    # BP
    # -------------------------------------------------------------------------

    # The strip steps 0.125 um west between the rows, clear of the contacts
    # of BN.
    lassign [lindex [dict get $inv_n contacts] 0] x0 ny0 x1 ny1
    lassign [lindex [dict get $inv_p contacts] 0] x0 py0 x1 py1
    set sx0 [expr {$x0 - 0.125}]
    set sx1 [expr {$x1 - 0.125}]
    dsm::rect li1 $x0 [expr {$ny0 - 0.08}] $x1 [expr {$ny1 + 0.08}]
    dsm::rect li1 $sx0 [expr {$ny1 - 0.09}] $x1 [expr {$ny1 + 0.08}]
    dsm::rect li1 $sx0 [expr {$ny1 - 0.09}] $sx1 [expr {$py0 + 0.09}]
    dsm::rect li1 $sx0 [expr {$py0 - 0.08}] $x1 [expr {$py0 + 0.09}]
    dsm::rect li1 $x0 [expr {$py0 - 0.08}] $x1 [expr {$py1 + 0.08}]

    # -------------------------------------------------------------------------
    # Y
    # -------------------------------------------------------------------------

    # drains of n1, n3, n2 and p1 up or down to a bar across the band
    set drains [list [lindex [dict get $pull_n contacts] 0] [lindex [dict get $pull_n contacts] 2] \
        [lindex [dict get $pass_n contacts] 0]]
    foreach column $drains {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$y_bar + 0.17}]
    }
    lassign [lindex [dict get $p1 contacts] 1] x0 y0 x1 y1
    dsm::rect li1 $x0 $y_bar $x1 [expr {$y1 + 0.08}]

    # The pin is the bar, on track row 7.
    dsm::pin Y output $x0 $y_bar [lindex $drains end 2] [expr {$y_bar + 0.17}]
}
