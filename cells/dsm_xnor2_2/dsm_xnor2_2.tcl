# =============================================================================
# dsm_xnor2_2.tcl  Layout of the pass-transistor XNOR
# =============================================================================

# Finger widths come from the dsm_xnor2_2 sizing table of bench/sizing.tcl.
namespace eval dsm_xnor2_2 {
    variable nfet_width    1.32
    variable an_pfet_width 0.42
    variable pfet_width    0.42
}

proc dsm_xnor2_2 {} {
    set wn $dsm_xnor2_2::nfet_width
    set wa $dsm_xnor2_2::an_pfet_width
    set wp $dsm_xnor2_2::pfet_width
    dsm::cell_begin dsm_xnor2_2 8.74
    set top  [dsm::const row_height]
    set cap  [dsm::const poly_endcap]
    set size [dsm::const licon_size]

    # -------------------------------------------------------------------------
    # Columns
    # -------------------------------------------------------------------------

    # Gates 1 to 18 share one diffusion in each row. Gates 8 to 11 stand
    # wider apart, because the pfet row narrows to the AN fingers 0.25 um past
    # gates 8 and 11 and the poly contacts on gates 8, 9 and 10 need 0.21 um
    # between them.
    set pitches {0.43 0.43 0.43 0.43 0.43 0.43 0.43 0.48 0.48 0.475
                 0.43 0.43 0.43 0.43 0.43 0.43 0.43}
    set x [expr {[dsm::keep_out_of pdiff] + [dsm::const licon_diff_enc] + $size +
                 [dsm::const licon_gate_space]}]
    set g(1) $x
    for {set i 2} {$i <= 18} {incr i} {
        set x [expr {$x + [lindex $pitches [expr {$i - 2}]]}]
        set g($i) $x
    }
    foreach i [array names g] {
        set gc($i) [expr {$g($i) + 0.075}]
    }

    # contact i lies between gates i and i + 1
    set c(0)  [expr {$g(1) - [dsm::const licon_gate_space] - $size}]
    set c(18) [expr {$g(18) + 0.15 + [dsm::const licon_gate_space]}]
    for {set i 1} {$i <= 17} {incr i} {
        set middle [expr {($g($i) + 0.15 + $g([expr {$i + 1}])) / 2.0}]
        set c($i) [expr {0.005 * round(($middle - $size / 2.0) / 0.005)}]
    }
    foreach i [array names c] {
        set cr($i) [expr {$c($i) + $size}]
    }
    set left  [expr {$c(0) - [dsm::const licon_diff_enc]}]
    set right [expr {$cr(18) + [dsm::const licon_diff_enc]}]

    # -------------------------------------------------------------------------
    # Heights
    # -------------------------------------------------------------------------

    # The nfet row holds three contact heights, with VGND at the bottom, the
    # tracks of BP and BN in the middle and the drains of Y and AN at the top,
    # so that li1 crosses the row over the contacts it passes.
    set nbot   0.595
    set ntop   [expr {$nbot + $wn}]
    set ground [expr {$nbot + 0.06}]
    set track  [expr {$ground + 0.42}]
    set drain  [expr {$ntop - 0.30}]

    # Between the rows lie, from the bottom, the poly contacts of A, BN and
    # the lower end of AN, then the Y bar, then the poly contacts of B and the
    # upper end of AN, whose pads cover track row 10, and last the links of Y
    # under the pfets.
    set low    [expr {$ntop + 0.42}]
    set bar    [expr {$low + 0.42}]
    set high   [expr {[dsm::track_y 10] + 0.085 - 0.25}]
    set link   [expr {$high + 0.42}]
    set pbot   [expr {$link + 0.36}]
    set ptop   [expr {$pbot + $wp}]
    set atop   [expr {$pbot + $wa}]
    set ptrack [expr {$pbot + 0.48}]

    # poly buses under the rails
    set bus_lo 0.105
    set bus_hi [expr {$top - 0.105}]

    # -------------------------------------------------------------------------
    # Rows
    # -------------------------------------------------------------------------

    # The nfets hold, left to right, the BP inverter with TG1, the AN
    # inverter, and TG2 with the BN inverter. Their nodes run VGND BP VGND BP
    # Y BP Y BP VGND AN VGND BN Y BN Y BN VGND BN VGND.
    dsm::rect ndiff $left $nbot $right $ntop
    for {set i 1} {$i <= 18} {incr i} {
        dsm::rect nfet $g($i) $nbot [expr {$g($i) + 0.15}] $ntop
    }

    # The pfets keep the same nodes. The AN fingers are narrower, and the
    # wide diffusion reaches 0.25 um past gates 8 and 11 and stays 0.075 um
    # from gates 9 and 10.
    dsm::rect pdiff $left $pbot [expr {$g(8) + 0.15 + 0.25}] $ptop
    dsm::rect pdiff [expr {$g(8) + 0.15}] $pbot $g(11) $atop
    dsm::rect pdiff [expr {$g(11) - 0.25}] $pbot $right $ptop
    for {set i 1} {$i <= 18} {incr i} {
        set y1 [expr {$i == 9 || $i == 10 ? $atop : $ptop}]
        dsm::rect pfet $g($i) $pbot [expr {$g($i) + 0.15}] $y1
    }

    # -------------------------------------------------------------------------
    # Diffusion contacts
    # -------------------------------------------------------------------------

    # nfets by height
    foreach i {0 18} {
        set ncolumn($i) [dsm::column ndiffc $c($i) [expr {$nbot + 0.06}] [expr {$ntop - 0.06}]]
    }
    foreach i {2 8 10 16} {
        dsm::column ndiffc $c($i) $ground [expr {$ground + $size}]
    }
    foreach i {1 3 5 7 11 13 15 17} {
        dsm::column ndiffc $c($i) $track [expr {$track + $size}]
    }
    foreach i {1 3 4 6 9 12 14 15 17} {
        dsm::column ndiffc $c($i) $drain [expr {$drain + $size}]
    }

    # pfets, with the drains of Y and AN at the bottom
    set pfirst [expr {$pbot + 0.06}]
    foreach i {4 6 9 12 14} {
        dsm::column pdiffc $c($i) $pfirst [expr {$pfirst + $size}]
    }
    foreach i {0 1 2 3 5 7 11 13 15 16 17 18} {
        set pcolumn($i) [dsm::column pdiffc $c($i) $pfirst [expr {$ptop - 0.06}]]
    }
    foreach i {8 10} {
        set pcolumn($i) [dsm::column pdiffc $c($i) $pfirst [expr {$atop - 0.06}]]
    }

    # li1 of a rising column reaches its track and covers its top contact
    set rise [expr {max($ptrack + $size, [lindex $pcolumn(3) 3] + 0.08)}]

    # -------------------------------------------------------------------------
    # Rails
    # -------------------------------------------------------------------------

    # VGND
    foreach i {0 18} {
        dsm::rect li1 $c($i) 0.085 $cr($i) [expr {[lindex $ncolumn($i) 3] + 0.08}]
    }
    foreach i {2 8 10 16} {
        dsm::rect li1 $c($i) 0.085 $cr($i) [expr {$ground + $size + 0.08}]
    }

    # VPWR
    foreach i {0 2 8 10 16 18} {
        dsm::rect li1 $c($i) [expr {$pfirst - 0.08}] $cr($i) [expr {$top - 0.085}]
    }

    # -------------------------------------------------------------------------
    # A
    # -------------------------------------------------------------------------

    # Gate 9 runs through both rows and joins the two buses. The bus under
    # the nfets feeds gate 10 and the nfets of TG1, and the bus over the pfets
    # feeds gate 10 and the pfets of TG2, which leaves the line of gate 10
    # free between the rows for the AN link.
    dsm::rect poly $g(9) $bus_lo [expr {$g(9) + 0.15}] $bus_hi
    foreach i {4 5 6 7 10} {
        dsm::rect poly $g($i) $bus_lo [expr {$g($i) + 0.15}] [expr {$ntop + $cap}]
    }
    dsm::rect poly $g(4) $bus_lo [expr {$g(10) + 0.15}] [expr {$bus_lo + 0.15}]
    foreach i {10 12 13 14 15} {
        dsm::rect poly $g($i) [expr {$pbot - $cap}] [expr {$g($i) + 0.15}] $bus_hi
    }
    dsm::rect poly $g(9) [expr {$bus_hi - 0.15}] [expr {$g(15) + 0.15}] $bus_hi

    # pin on track row 6
    dsm::poly_contact [expr {$gc(9) - 0.085}] $low
    dsm::pin A input [expr {[dsm::track_x 8] - 0.085}] [expr {[dsm::track_y 6] - 0.085}] \
        [expr {$gc(9) + 0.085}] [expr {$low + 0.25}]

    # -------------------------------------------------------------------------
    # AN
    # -------------------------------------------------------------------------

    # The drain reaches the lower contact from the nfet over gate 10 and the
    # upper contact from the pfet, and a poly link on the line of gate 10,
    # clear of its two ends, joins them under the Y bar.
    dsm::rect li1 [expr {$c(9) - 0.08}] $drain [expr {$gc(10) + 0.085}] [expr {$drain + $size}]
    dsm::rect li1 [expr {$gc(10) - 0.085}] $drain [expr {$gc(10) + 0.085}] $low
    dsm::poly_contact [expr {$gc(10) - 0.085}] $low
    dsm::poly_contact [expr {$gc(10) - 0.085}] $high
    dsm::rect poly $g(10) [expr {$low - 0.08}] [expr {$g(10) + 0.15}] [expr {$high + 0.25}]

    # drop from the pfet beside the upper contact
    dsm::rect li1 $c(9) $high $cr(9) [expr {$pfirst + $size + 0.08}]
    dsm::rect li1 $c(9) [expr {$high - 0.08}] [expr {$gc(10) + 0.085}] [expr {$high + 0.25}]

    # nfets of TG2 through gate 12 and the bus under them
    dsm::rect poly $g(12) $bus_lo [expr {$g(12) + 0.15}] [expr {$low + 0.25}]
    foreach i {13 14 15} {
        dsm::rect poly $g($i) $bus_lo [expr {$g($i) + 0.15}] [expr {$ntop + $cap}]
    }
    dsm::rect poly $g(12) $bus_lo [expr {$g(15) + 0.15}] [expr {$bus_lo + 0.15}]
    dsm::poly_contact [expr {$gc(12) - 0.085}] $low
    dsm::rect li1 [expr {$gc(10) - 0.085}] $low [expr {$gc(12) + 0.085}] [expr {$low + $size}]

    # pfets of TG1 through gate 7 and the bus over them
    foreach i {4 5 6} {
        dsm::rect poly $g($i) [expr {$pbot - $cap}] [expr {$g($i) + 0.15}] $bus_hi
    }
    dsm::rect poly $g(7) [expr {$high - 0.08}] [expr {$g(7) + 0.15}] $bus_hi
    dsm::rect poly $g(4) [expr {$bus_hi - 0.15}] [expr {$g(7) + 0.15}] $bus_hi
    dsm::poly_contact [expr {$gc(7) - 0.085}] $high
    dsm::rect li1 [expr {$gc(7) - 0.085}] $high [expr {$gc(10) + 0.085}] [expr {$high + $size}]

    # -------------------------------------------------------------------------
    # B
    # -------------------------------------------------------------------------

    # gates of the BN inverter joined by a bar over TG2, pin on track row 10
    foreach i {11 16 17 18} {
        dsm::rect poly $g($i) [expr {$nbot - $cap}] [expr {$g($i) + 0.15}] [expr {$ptop + $cap}]
    }
    dsm::rect poly $g(11) [expr {$high + 0.01}] [expr {$g(18) + 0.15}] [expr {$high + 0.16}]
    dsm::poly_contact [expr {$gc(13) - 0.085}] $high
    dsm::pin B input [expr {[dsm::track_x 12] - 0.085}] [expr {$high - 0.08}] \
        [expr {$gc(13) + 0.085}] [expr {$high + 0.25}]

    # -------------------------------------------------------------------------
    # BN
    # -------------------------------------------------------------------------

    # The track over the nfets runs from column 17 to column 8, climbs there
    # to the height of the drains and rises over gate 8 to its poly contact.
    dsm::rect li1 $c(8) $track [expr {$cr(17) + 0.08}] [expr {$track + $size}]
    dsm::rect li1 $c(8) $track $cr(8) [expr {$drain + $size}]
    dsm::rect li1 [expr {$gc(8) - 0.085}] $drain $cr(8) [expr {$drain + $size}]
    dsm::rect li1 [expr {$gc(8) - 0.085}] $drain [expr {$gc(8) + 0.085}] $low
    dsm::poly_contact [expr {$gc(8) - 0.085}] $low

    # straps at columns 15 and 17, track over the pfets
    dsm::rect li1 $c(15) $track $cr(15) $rise
    dsm::rect li1 $c(17) $track $cr(17) [expr {[lindex $pcolumn(17) 3] + 0.08}]
    foreach i {11 13} {
        dsm::rect li1 $c($i) [expr {$pfirst - 0.08}] $cr($i) $rise
    }
    dsm::rect li1 $c(11) $ptrack $cr(15) [expr {$ptrack + $size}]

    # gates of the BP inverter joined by a bar under the Y bar
    foreach i {1 2 3 8} {
        dsm::rect poly $g($i) [expr {$nbot - $cap}] [expr {$g($i) + 0.15}] [expr {$ptop + $cap}]
    }
    dsm::rect poly $g(1) [expr {$low - 0.08}] [expr {$g(8) + 0.15}] [expr {$low + 0.07}]

    # -------------------------------------------------------------------------
    # BP
    # -------------------------------------------------------------------------

    # track over the nfets, straps at columns 1 and 3, track over the pfets
    dsm::rect li1 [expr {$c(1) - 0.08}] $track [expr {$cr(7) + 0.08}] [expr {$track + $size}]
    dsm::rect li1 $c(1) $track $cr(1) [expr {[lindex $pcolumn(1) 3] + 0.08}]
    dsm::rect li1 $c(3) $track $cr(3) $rise
    foreach i {5 7} {
        dsm::rect li1 $c($i) [expr {$pfirst - 0.08}] $cr($i) $rise
    }
    dsm::rect li1 $c(3) $ptrack $cr(7) [expr {$ptrack + $size}]

    # -------------------------------------------------------------------------
    # Y
    # -------------------------------------------------------------------------

    # Each pass gate joins its drains over the nfets and under the pfets, and
    # the straps at columns 4 and 14 meet the bar between the rows.
    foreach {i j} {4 6 12 14} {
        dsm::rect li1 [expr {$c($i) - 0.08}] $drain [expr {$cr($j) + 0.08}] [expr {$drain + $size}]
        dsm::rect li1 $c($i) $link $cr($j) [expr {$link + $size}]
    }
    foreach i {6 12} {
        dsm::rect li1 $c($i) $link $cr($i) [expr {$pfirst + $size + 0.08}]
    }
    foreach i {4 14} {
        dsm::rect li1 $c($i) $drain $cr($i) [expr {$pfirst + $size + 0.08}]
    }
    dsm::rect li1 $c(4) $bar $cr(14) [expr {$bar + $size}]

    # pin on track row 7
    dsm::pin Y output $c(4) [expr {[dsm::track_y 7] - 0.085}] \
        [expr {[dsm::track_x 4] + 0.085}] [expr {$bar + $size}]
}
