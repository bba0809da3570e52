# =============================================================================
# dsm_buf_4.tcl  Layout of the drive-4 buffer
# =============================================================================

# The drawing holds for output pfets from 0.42 um to 0.60 um.
namespace eval dsm_buf_4 {
    variable nfet_width        1.20
    variable input_pfet_width  0.84
    variable output_pfet_width 0.42
}

proc dsm_buf_4 {} {
    set wn  $dsm_buf_4::nfet_width
    set wpi $dsm_buf_4::input_pfet_width
    set wpo $dsm_buf_4::output_pfet_width
    dsm::cell_begin dsm_buf_4 2.76
    set top  [dsm::const row_height]
    set cap  [dsm::const poly_endcap]
    set nbot 0.40
    set ptop [expr {$top - 0.40}]

    # -------------------------------------------------------------------------
    # Rows
    # -------------------------------------------------------------------------

    # Input inverter: AN, A, then the rail contact that it shares with the
    # output stage. The output rows start 0.075 um past the gate of A, the
    # poly to diffusion spacing, so that a wider output pfet clears the end
    # cap of the input pfet and still overhangs its own gates by 0.25 um.
    set in_n [dsm::mos nfet 0.135 $nbot $wn {{c 0.51 9} g}]
    set in_p [dsm::mos pfet 0.135 [expr {$ptop - $wpi}] $wpi {{c 0 4.93} g}]
    set gate_a [lindex [dict get $in_n gates] 0]
    set out_x  [expr {[lindex $gate_a 1] + 0.075}]

    # Output stage: rail Y rail Y rail, four gates of AN
    set drain_n {c 0.51 9}
    set drain_p {c 0 4.93}
    set out_n [dsm::mos nfet $out_x $nbot $wn [list c g $drain_n g c g $drain_n g c]]
    set out_p [dsm::mos pfet $out_x [expr {$ptop - $wpo}] $wpo [list c g $drain_p g c g $drain_p g c]]
    set an_gates [dict get $out_n gates]

    # -------------------------------------------------------------------------
    # Rails
    # -------------------------------------------------------------------------

    foreach index {0 2 4} {
        lassign [lindex [dict get $out_n contacts] $index] x0 y0 x1 y1
        dsm::rect li1 $x0 0.085 $x1 [expr {$y1 + 0.08}]
        lassign [lindex [dict get $out_p contacts] $index] x0 y0 x1 y1
        dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$top - 0.085}]
    }

    # -------------------------------------------------------------------------
    # A
    # -------------------------------------------------------------------------

    lassign $gate_a x0 x1
    dsm::rect poly $x0 [expr {$nbot - $cap}] $x1 [expr {$ptop + $cap}]

    # pin on track rows 7 and 8
    set y        [dsm::track_y 7]
    set pin_low  [expr {$y - 0.165}]
    set pin_high [expr {[dsm::track_y 8] + 0.165}]
    dsm::poly_contact 0.235 [expr {$y - 0.085}]
    dsm::pin A input 0.145 $pin_low 0.405 $pin_high

    # -------------------------------------------------------------------------
    # AN
    # -------------------------------------------------------------------------

    # The drains of the input inverter close a loop of li1 around the pin of
    # A and reach the gates of the output stage by a poly contact on the first
    # output gate.
    set an_x    0.81
    set an_low  [expr {$pin_low - 0.34}]
    set an_high [expr {$pin_high + 0.17}]
    lassign [lindex [dict get $in_n contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 [expr {$y0 - 0.08}] $x1 [expr {$an_low + 0.17}]
    lassign [lindex [dict get $in_p contacts] 0] x0 y0 x1 y1
    dsm::rect li1 $x0 $an_high $x1 $y1
    dsm::rect li1 [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    dsm::rect li1 $x0 $an_low [expr {$an_x + 0.17}] [expr {$an_low + 0.17}]
    dsm::rect li1 $x0 $an_high [expr {$an_x + 0.17}] [expr {$an_high + 0.17}]
    dsm::rect li1 $an_x $an_low [expr {$an_x + 0.17}] [expr {$an_high + 0.17}]
    dsm::poly_contact $an_x [expr {$y - 0.085}]

    # gates of the output stage, joined by a bar through the contact
    foreach gate $an_gates {
        lassign $gate x0 x1
        dsm::rect poly $x0 [expr {$nbot - $cap}] $x1 [expr {$ptop + $cap}]
    }
    dsm::rect poly [lindex $an_gates 0 0] [expr {$y - 0.075}] \
        [lindex $an_gates end 1] [expr {$y + 0.075}]

    # -------------------------------------------------------------------------
    # Y
    # -------------------------------------------------------------------------

    # The first drain column reaches the second by a strip over the rail
    # contact between them, in each row, 0.17 um clear of that contact's li1.
    # The second column carries the pin.
    set first_n  [lindex [dict get $out_n contacts] 1]
    set first_p  [lindex [dict get $out_p contacts] 1]
    set second_n [lindex [dict get $out_n contacts] 3]
    set second_p [lindex [dict get $out_p contacts] 3]
    set strip_n  [expr {[lindex [dict get $out_n contacts] 2 3] + 0.08 + 0.17}]
    set strip_p  [expr {[lindex [dict get $out_p contacts] 2 1] - 0.08 - 0.17 - 0.17}]

    lassign $first_n x0 y0 x1 y1
    dsm::rect li1 $x0 $y0 $x1 [expr {$strip_n + 0.17}]
    dsm::rect li1 $x0 $strip_n [lindex $second_n 2] [expr {$strip_n + 0.17}]
    lassign $first_p x0 y0 x1 y1
    dsm::rect li1 $x0 $strip_p $x1 $y1
    dsm::rect li1 $x0 $strip_p [lindex $second_p 2] [expr {$strip_p + 0.17}]
    foreach column [list $first_n $second_n $first_p $second_p] {
        lassign $column x0 y0 x1 y1
        dsm::rect li1 [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    }

    # pin over track column 4
    lassign $second_n x0 y0
    dsm::pin Y output $x0 $y0 [expr {[dsm::track_x 4] + 0.085}] [lindex $second_p 3]
}
