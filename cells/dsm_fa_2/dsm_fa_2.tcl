# =============================================================================
# dsm_fa_2.tcl  Layout of the pass-transistor full adder
# =============================================================================

# The drawing holds for pass devices from 0.42 um to 0.60 um.
namespace eval dsm_fa_2 {
    variable inverter_nfet_width 1.20
    variable inverter_pfet_width 0.42
    variable pass_width          0.42
    variable output_nfet_width   1.20
    variable output_pfet_width   0.42
}

# A poly contact on a track over the pfets. Its covers spread sideways, so
# that contacts on neighbouring columns clear each other on tracks 0.48 um
# apart and a contact on the third track clears the li1 strap of VPWR.
proc dsm_fa_2::track_contact {x0 y0} {
    set x1 [expr {$x0 + 0.17}]
    set y1 [expr {$y0 + 0.17}]
    dsm::rect poly [expr {$x0 - 0.08}] [expr {$y0 - 0.05}] [expr {$x1 + 0.08}] [expr {$y1 + 0.05}]
    dsm::rect li1  [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    return [dsm::rect polyc $x0 $y0 $x1 $y1]
}

# A contact column of one diffusion terminal, between ylo and yhi
proc dsm_fa_2::terminal {kind x ylo yhi} {
    return [dsm::column $kind $x [expr {$ylo + 0.06}] [expr {$yhi - 0.06}]]
}

proc dsm_fa_2 {} {
    set wn  $dsm_fa_2::inverter_nfet_width
    set wp  $dsm_fa_2::inverter_pfet_width
    set wt  $dsm_fa_2::pass_width
    set won $dsm_fa_2::output_nfet_width
    set wop $dsm_fa_2::output_pfet_width
    dsm::cell_begin dsm_fa_2 9.20
    set top [dsm::const row_height]
    set cap [dsm::const poly_endcap]

    # The pfets sit low in the n-well, so that four poly tracks run above
    # them. The tracks carry the pfet gates of A and P and the nets that cross
    # the cell, and the rails' li1 crosses them. The pfets stand 0.005 um
    # above the least n-well enclosure, which gives the upper line of AN its
    # 0.21 um from the pfet end cap of the XNOR core.
    set nbot 0.595
    set pbot 2.905
    set bus  0.105
    set r1   3.845
    set r2   4.265
    set r3   4.745
    set r4   5.165

    # Heights in the band between the rows. The contacts of AN stand 0.19 um
    # over the wide nfets and 0.235 um under the pfets, the least distances
    # from a poly contact to n and p diffusion.
    set an_low  1.985
    set an_high 2.50
    set an_line 2.415
    set comb    2.21
    set strip   2.47
    set pin_y   [expr {[dsm::track_y 6] - 0.085}]

    # -------------------------------------------------------------------------
    # Columns
    # -------------------------------------------------------------------------

    # Gates, left to right: A B | AN/A A/AN | BN P || P/PN PN/P P/PN PN/P |
    # CIN CI || SN SN CON CON. A pass gate names its nfet net, then its pfet
    # net, and || is a break in the diffusion. A wide inverter gate stands
    # 0.475 um after a pass gate, so that its diffusion reaches 0.25 um back
    # from it and 0.075 um clear of the pass gate.
    set slot  1.33
    set g(1)  0.40
    set g(2)  0.83
    set g(3)  [expr {$slot + 0.565}]
    set g(4)  [expr {$g(3) + 0.43}]
    set g(5)  [expr {$g(4) + 0.475}]
    set g(6)  [expr {$g(5) + 0.43}]
    set pn_x  [expr {$g(6) + 0.41}]
    set g(7)  [expr {$pn_x + 0.565}]
    set g(8)  [expr {$g(7) + 0.43}]
    set g(9)  [expr {$g(8) + 0.43}]
    set g(10) [expr {$g(9) + 0.43}]
    set g(11) [expr {$g(10) + 0.475}]
    set g(12) [expr {$g(11) + 0.43}]
    set g(13) [expr {$g(12) + 0.95}]
    set g(14) [expr {$g(13) + 0.43}]
    set g(15) [expr {$g(14) + 0.43}]
    set g(16) [expr {$g(15) + 0.43}]
    foreach i [array names g] {
        set ge($i) [expr {$g($i) + 0.15}]
    }

    # Terminals: t(0) AN, t(1) VGND, t(2) BN, t(3) P, t(4) BP, t(5) VGND,
    # t(6) PN, t(7) AN, t(8) CON, t(9) CIN, t(10) SN, t(11) CIP, t(12) VGND,
    # t(13) CIN, t(14) VGND, t(15) S, t(16) VGND, t(17) CO, t(18) VGND. The
    # slot of AN stands between B's gate and t(2), over the diffusion that
    # joins B's inverter to BN.
    set t(0)  [expr {$g(1) - 0.225}]
    set t(1)  [expr {$ge(1) + 0.055}]
    set t(2)  [expr {$g(3) - 0.225}]
    foreach i {3 4 5 6} {
        set t($i) [expr {$ge($i) + 0.055}]
    }
    set t(7)  [expr {$g(7) - 0.225}]
    foreach i {8 9 10 11 12 13} {
        set t($i) [expr {$ge([expr {$i - 1}]) + 0.055}]
    }
    set t(14) [expr {$g(13) - 0.225}]
    foreach i {15 16 17 18} {
        set t($i) [expr {$ge([expr {$i - 2}]) + 0.055}]
    }
    foreach i [array names t] {
        set te($i) [expr {$t($i) + 0.17}]
    }

    # -------------------------------------------------------------------------
    # Diffusion
    # -------------------------------------------------------------------------

    set ntop_wide [expr {$nbot + $wn}]
    set ntop_pass [expr {$nbot + $wt}]
    set ntop_out  [expr {$nbot + $won}]
    set ptop_inv  [expr {$pbot + $wp}]
    set ptop_pass [expr {$pbot + $wt}]
    set ptop_out  [expr {$pbot + $wop}]

    # B's inverter reaches BN through a bridge under the slot of AN.
    set seg1 [expr {$t(0) - 0.04}]
    set seg2 [expr {$t(7) - 0.04}]
    set seg3 [expr {$t(14) - 0.04}]
    set b_end    [expr {$ge(2) + 0.25}]
    set xnor_end [expr {$ge(4) + 0.25}]
    set pass_end [expr {$ge(10) + 0.25}]
    set seg1_end [expr {$te(6) + 0.04}]
    set seg2_end [expr {$te(13) + 0.04}]
    set seg3_end [expr {$te(18) + 0.04}]

    dsm::rect ndiff $seg1 $nbot $b_end $ntop_wide
    dsm::rect ndiff [expr {$b_end - 0.03}] $nbot $xnor_end $ntop_pass
    dsm::rect ndiff [expr {$g(5) - 0.25}] $nbot $seg1_end $ntop_wide
    dsm::rect ndiff $seg2 $nbot $pass_end $ntop_pass
    dsm::rect ndiff [expr {$g(11) - 0.25}] $nbot $seg2_end $ntop_wide
    dsm::rect ndiff $seg3 $nbot $seg3_end $ntop_out

    dsm::rect pdiff $seg1 $pbot $b_end $ptop_inv
    dsm::rect pdiff [expr {$b_end - 0.03}] $pbot [expr {$t(2) - 0.04}] [expr {$pbot + min($wp, $wt)}]
    dsm::rect pdiff [expr {$t(2) - 0.04}] $pbot $xnor_end $ptop_pass
    dsm::rect pdiff [expr {$g(5) - 0.25}] $pbot $seg1_end $ptop_inv
    dsm::rect pdiff $seg2 $pbot $pass_end $ptop_pass
    dsm::rect pdiff [expr {$g(11) - 0.25}] $pbot $seg2_end $ptop_inv
    dsm::rect pdiff $seg3 $pbot $seg3_end $ptop_out

    # gates
    foreach i {1 2 5 6 11 12} {
        dsm::rect nfet $g($i) $nbot $ge($i) $ntop_wide
        dsm::rect pfet $g($i) $pbot $ge($i) $ptop_inv
    }
    foreach i {3 4 7 8 9 10} {
        dsm::rect nfet $g($i) $nbot $ge($i) $ntop_pass
        dsm::rect pfet $g($i) $pbot $ge($i) $ptop_pass
    }
    foreach i {13 14 15 16} {
        dsm::rect nfet $g($i) $nbot $ge($i) $ntop_out
        dsm::rect pfet $g($i) $pbot $ge($i) $ptop_out
    }

    # contacts, those beside a pass gate held to the pass height
    foreach i {0 1 5 6 12 13} {
        set n($i) [dsm_fa_2::terminal ndiffc $t($i) $nbot $ntop_wide]
        set p($i) [dsm_fa_2::terminal pdiffc $t($i) $pbot $ptop_inv]
    }
    foreach i {2 3 4 7 8 9 10 11} {
        set n($i) [dsm_fa_2::terminal ndiffc $t($i) $nbot $ntop_pass]
        set p($i) [dsm_fa_2::terminal pdiffc $t($i) $pbot [expr {$i in {4 11} ? $ptop_inv : $ptop_pass}]]
    }
    foreach i {14 15 16 17 18} {
        set n($i) [dsm_fa_2::terminal ndiffc $t($i) $nbot $ntop_out]
        set p($i) [dsm_fa_2::terminal pdiffc $t($i) $pbot $ptop_out]
    }

    # -------------------------------------------------------------------------
    # Rails and drains
    # -------------------------------------------------------------------------

    # rails
    foreach i {1 5 12 14 16 18} {
        dsm::rect li1 $t($i) 0.085 $te($i) [expr {[lindex $n($i) 3] + 0.08}]
        dsm::rect li1 $t($i) [expr {[lindex $p($i) 1] - 0.08}] $te($i) [expr {$top - 0.085}]
    }

    # Each drain joins its nfet and pfet contacts, and drains routed over the
    # pfets rise to their track contact.
    set rise [dict create 0 $r2 2 $r2 3 $r3 7 $r2 8 $r3 9 $r2 10 $r3 13 $r2]
    foreach i {0 2 3 4 6 7 8 9 10 11 15 17} {
        set y1 [expr {[lindex $p($i) 3] + 0.08}]
        if {[dict exists $rise $i]} {
            set y1 [expr {[dict get $rise $i] - 0.01 + 0.17}]
        }
        dsm::rect li1 $t($i) [expr {[lindex $n($i) 1] - 0.08}] $te($i) $y1
    }

    # -------------------------------------------------------------------------
    # A
    # -------------------------------------------------------------------------

    # A's gate runs from the bus under the nfets to the lowest track. The bus
    # feeds the nfet of the XNOR core that passes BP and the track feeds the
    # pfet that passes BN.
    dsm::rect poly $g(1) $bus $ge(1) [expr {$r1 + 0.15}]
    dsm::rect poly $g(1) $bus $ge(4) [expr {$bus + 0.15}]
    dsm::rect poly $g(4) $bus $ge(4) [expr {$ntop_pass + $cap}]
    dsm::rect poly $g(1) $r1 $ge(3) [expr {$r1 + 0.15}]
    dsm::rect poly $g(3) [expr {$pbot - $cap}] $ge(3) [expr {$r1 + 0.15}]

    # pin on track row 11, on the lowest track over the slot of AN
    set a_x [expr {[dsm::track_x 2] - 0.085}]
    dsm::rect poly [expr {$a_x - 0.08}] [expr {$r1 - 0.06}] [expr {$a_x + 0.25}] [expr {$r1 + 0.21}]
    dsm::rect polyc $a_x [expr {$r1 - 0.01}] [expr {$a_x + 0.17}] [expr {$r1 + 0.16}]
    dsm::pin A input $a_x [expr {$r1 - 0.09}] [expr {$a_x + 0.17}] [expr {$r1 + 0.24}]

    # -------------------------------------------------------------------------
    # B
    # -------------------------------------------------------------------------

    # pin on track row 6, under the strip of AN
    dsm::rect poly $g(2) [expr {$nbot - $cap}] $ge(2) [expr {$ptop_inv + $cap}]
    dsm::poly_contact [expr {$g(2) - 0.01}] $an_low
    dsm::pin B input [expr {[dsm::track_x 1] - 0.085}] [expr {$pin_y - 0.06}] \
        [expr {$ge(2) + 0.01}] [expr {$pin_y + 0.17}]

    # -------------------------------------------------------------------------
    # AN
    # -------------------------------------------------------------------------

    # The strip runs from the drains of AN over the gates of A and B to the
    # slot, whose lower contact feeds the XNOR nfet beside BN and whose upper
    # contact feeds the XNOR pfet beside BP.
    dsm::rect li1 $t(0) $strip [expr {$slot + 0.17}] [expr {$strip + 0.17}]
    dsm::rect li1 $slot [expr {$an_low - 0.08}] [expr {$slot + 0.17}] [expr {$an_high + 0.25}]
    foreach y [list $an_low $an_high] {
        dsm::rect poly [expr {$slot - 0.08}] [expr {$y - 0.05}] [expr {$slot + 0.25}] [expr {$y + 0.22}]
        dsm::rect polyc $slot $y [expr {$slot + 0.17}] [expr {$y + 0.17}]
    }
    dsm::rect poly [expr {$slot + 0.25}] [expr {$an_low + 0.01}] $ge(3) [expr {$an_low + 0.16}]
    dsm::rect poly $g(3) [expr {$nbot - $cap}] $ge(3) [expr {$an_low + 0.16}]
    dsm::rect poly [expr {$slot - 0.08}] $an_line $ge(4) [expr {$an_line + 0.15}]
    dsm::rect poly $g(4) $an_line $ge(4) [expr {$ptop_pass + $cap}]

    # The drains reach the carry devices at t(7) by the top track, which drops
    # to the second track at both ends. At the cell's edge the contact keeps
    # the clearance of its npc, and its li1 cover runs up and down to clear
    # the rail beside it.
    set an_x 0.235
    dsm::rect poly [expr {$an_x - 0.08}] [expr {$r2 - 0.06}] [expr {$an_x + 0.25}] [expr {$r2 + 0.21}]
    dsm::rect polyc $an_x [expr {$r2 - 0.01}] [expr {$an_x + 0.17}] [expr {$r2 + 0.16}]
    dsm::rect li1 $t(0) [expr {$r2 - 0.09}] [expr {$an_x + 0.17}] [expr {$r2 + 0.24}]
    dsm::rect poly [expr {$an_x + 0.25}] $r2 $ge(1) [expr {$r2 + 0.15}]
    dsm::rect poly $g(1) $r2 $ge(1) [expr {$r4 + 0.15}]
    set drop [expr {$ge(6) + 0.21}]
    dsm::rect poly $g(1) $r4 [expr {$drop + 0.15}] [expr {$r4 + 0.15}]
    dsm::rect poly $drop $r2 [expr {$drop + 0.15}] [expr {$r4 + 0.15}]
    dsm_fa_2::track_contact $t(7) [expr {$r2 - 0.01}]
    dsm::rect poly $drop $r2 [expr {$t(7) - 0.08}] [expr {$r2 + 0.21}]

    # -------------------------------------------------------------------------
    # BN and BP
    # -------------------------------------------------------------------------

    # BN rises at the XNOR core to the second track and meets the gate of BP's
    # inverter there.
    dsm_fa_2::track_contact $t(2) [expr {$r2 - 0.01}]
    dsm::rect poly [expr {$te(2) + 0.08}] $r2 $ge(5) [expr {$r2 + 0.15}]
    dsm::rect poly $g(5) [expr {$nbot - $cap}] $ge(5) [expr {$r2 + 0.15}]

    # -------------------------------------------------------------------------
    # P
    # -------------------------------------------------------------------------

    # The pass node rises to the third track and meets the gate of PN's
    # inverter, which joins the bus under the carry and sum nfets of P to the
    # lowest track over their pfets of P.
    dsm_fa_2::track_contact $t(3) [expr {$r3 - 0.01}]
    dsm::rect poly [expr {$te(3) + 0.08}] $r3 $ge(6) [expr {$r3 + 0.15}]
    dsm::rect poly $g(6) $bus $ge(6) [expr {$r3 + 0.15}]
    dsm::rect poly $g(6) $bus $ge(9) [expr {$bus + 0.15}]
    dsm::rect poly $g(6) $r1 $ge(10) [expr {$r1 + 0.15}]
    foreach i {7 9} {
        dsm::rect poly $g($i) $bus $ge($i) [expr {$ntop_pass + $cap}]
    }
    foreach i {8 10} {
        dsm::rect poly $g($i) [expr {$pbot - $cap}] $ge($i) [expr {$r1 + 0.15}]
    }

    # -------------------------------------------------------------------------
    # PN
    # -------------------------------------------------------------------------

    # The comb joins the carry and sum gates of PN, nfets from below and
    # pfets from above, and meets PN's drain in the gap after it.
    dsm::poly_contact $pn_x $comb
    dsm::rect li1 $t(6) [expr {$comb - 0.08}] [expr {$pn_x + 0.17}] [expr {$comb + 0.25}]
    dsm::rect poly [expr {$pn_x + 0.22}] [expr {$comb + 0.01}] $ge(10) [expr {$comb + 0.16}]
    foreach i {7 9} {
        dsm::rect poly $g($i) [expr {$comb + 0.01}] $ge($i) [expr {$ptop_pass + $cap}]
    }
    foreach i {8 10} {
        dsm::rect poly $g($i) [expr {$nbot - $cap}] $ge($i) [expr {$comb + 0.16}]
    }

    # -------------------------------------------------------------------------
    # CIN and CI
    # -------------------------------------------------------------------------

    # CIN joins the carry and sum devices, the gate of CIP's inverter and CI's
    # drain on the second track.
    dsm_fa_2::track_contact $t(9) [expr {$r2 - 0.01}]
    dsm_fa_2::track_contact $t(13) [expr {$r2 - 0.01}]
    dsm::rect poly [expr {$t(9) - 0.08}] $r2 [expr {$te(13) + 0.08}] [expr {$r2 + 0.15}]
    dsm::rect poly $g(11) [expr {$nbot - $cap}] $ge(11) [expr {$r2 + 0.15}]

    # CI's pin reaches left over the rail column, and CI's drain steps right
    # into the gap after it to clear the pin.
    dsm::rect poly $g(12) [expr {$nbot - $cap}] $ge(12) [expr {$ptop_inv + $cap}]
    set ci_x [expr {$ge(11) + 0.26}]
    dsm::poly_contact $ci_x $pin_y
    dsm::pin CI input [expr {[dsm::track_x 13] - 0.085}] [expr {$pin_y - 0.08}] \
        [expr {$ci_x + 0.17}] [expr {$pin_y + 0.25}]
    set ci_low  [expr {$pin_y - 0.25 - 0.17}]
    set ci_high [expr {$pin_y + 0.42}]
    set step    [expr {$ci_x + 0.17 + 0.17}]
    dsm::rect li1 $t(13) [expr {[lindex $n(13) 1] - 0.08}] $te(13) [expr {$ci_low + 0.17}]
    dsm::rect li1 $t(13) $ci_low [expr {$step + 0.17}] [expr {$ci_low + 0.17}]
    dsm::rect li1 $step $ci_low [expr {$step + 0.17}] [expr {$ci_high + 0.17}]
    dsm::rect li1 $t(13) $ci_high [expr {$step + 0.17}] [expr {$ci_high + 0.17}]
    dsm::rect li1 $t(13) $ci_high $te(13) [expr {$r2 + 0.16}]

    # -------------------------------------------------------------------------
    # CON and CO
    # -------------------------------------------------------------------------

    # CON rises to the third track and steps up to the top track beside it,
    # over the second track of CIN.
    dsm_fa_2::track_contact $t(8) [expr {$r3 - 0.01}]
    dsm::rect poly [expr {$te(8) + 0.08}] $r3 $ge(8) [expr {$r3 + 0.15}]
    dsm::rect poly $g(8) $r3 $ge(8) [expr {$r4 + 0.15}]
    dsm::rect poly $g(8) $r4 $ge(16) [expr {$r4 + 0.15}]
    foreach i {15 16} {
        dsm::rect poly $g($i) [expr {$nbot - $cap}] $ge($i) [expr {$r4 + 0.15}]
    }

    # pin on track column 18
    dsm::pin CO output $t(17) [expr {$pin_y - 0.08}] [expr {[dsm::track_x 18] + 0.085}] \
        [expr {$pin_y + 0.25}]

    # -------------------------------------------------------------------------
    # SN and S
    # -------------------------------------------------------------------------

    # SN rises to the third track and meets the gates of S's inverter.
    dsm_fa_2::track_contact $t(10) [expr {$r3 - 0.01}]
    dsm::rect poly [expr {$t(10) - 0.08}] $r3 $ge(14) [expr {$r3 + 0.15}]
    foreach i {13 14} {
        dsm::rect poly $g($i) [expr {$nbot - $cap}] $ge($i) [expr {$r3 + 0.15}]
    }

    # pin on track column 16
    dsm::pin S output [expr {[dsm::track_x 16] - 0.085}] [expr {$pin_y - 0.08}] \
        $te(15) [expr {$pin_y + 0.25}]
}
