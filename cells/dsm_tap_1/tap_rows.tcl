# =============================================================================
# tap_rows.tcl  Taps that OpenROAD's tapcell places in dsm rows
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root cells dsm_tap_1 tap_reach.tcl]

# Contact column of dsm_tap_1, x 0.375 to 0.545 um in the layout
set contact_x 0.46

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "tap_rows: $name is not set"
    }
    return $default
}

proc measure {} {
    global root contact_x

    # -------------------------------------------------------------------------
    # Settings
    # -------------------------------------------------------------------------

    set distance [setting DSM_TAP_DISTANCE ""]
    set endcap   [setting DSM_TAP_ENDCAP   0]
    set rows     [setting DSM_TAP_ROWS     6]
    set sites    [setting DSM_TAP_SITES    260]
    if {![string is double -strict $distance] || $distance <= 0} {
        error "tap_rows: DSM_TAP_DISTANCE '$distance' is not a positive length in um"
    }
    if {$endcap ni {0 1}} {
        error "tap_rows: DSM_TAP_ENDCAP '$endcap' is not 0 or 1"
    }
    foreach name {rows sites} {
        set value [set $name]
        if {![string is integer -strict $value] || $value < 2} {
            error "tap_rows: row $name '$value' is not a whole number of at least 2"
        }
    }

    # -------------------------------------------------------------------------
    # Libraries
    # -------------------------------------------------------------------------

    read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    read_lef [file join $root tech dsm_site.lef]
    foreach cell {dsm_inv_2 dsm_tap_1 dsm_tie_1} {
        read_lef [file join $root cells $cell $cell.lef]
    }

    # -------------------------------------------------------------------------
    # Block of one inverter
    # -------------------------------------------------------------------------

    # initialize_floorplan wants a linked design, and the cells have no
    # Liberty yet, so a one-inverter netlist links against the LEF masters.
    set channel [file tempfile netlist .v]
    puts $channel "module dsm_tap_rows (a, y);"
    puts $channel "  input a;"
    puts $channel "  output y;"
    puts $channel "  dsm_inv_2 inverter (.A(a), .Y(y));"
    puts $channel "endmodule"
    close $channel
    read_verilog $netlist
    file delete $netlist
    link_design dsm_tap_rows

    # -------------------------------------------------------------------------
    # Rows and taps
    # -------------------------------------------------------------------------

    set width  [expr {$sites * 0.46}]
    set height [expr {$rows * 5.44}]
    initialize_floorplan -site dsm_site \
        -die_area  [list 0 0 $width $height] \
        -core_area [list 0 0 $width $height]

    set options [list -distance $distance -tapcell_master dsm_tap_1 \
                     -tap_prefix TAP_ -endcap_prefix ENDCAP_]
    if {$endcap} {
        lappend options -endcap_master dsm_tap_1
    }
    tapcell {*}$options

    # -------------------------------------------------------------------------
    # Report
    # -------------------------------------------------------------------------

    set block [ord::get_db_block]
    set unit  [$block getDbUnitsPerMicron]
    set found [dict create]
    set lines {}
    set index 0
    foreach row [lsort -command compare_rows [$block getRows]] {
        set box [$row getBBox]
        dict set found [$box yMin] $index
        lappend lines [format "tap_rows: row %d %s %.3f %.3f" $index [$row getOrient] \
                           [expr {[$box xMin] / double($unit)}] [expr {[$box xMax] / double($unit)}]]
        incr index
    }

    foreach inst [lsort -command compare_insts [$block getInsts]] {
        if {[[$inst getMaster] getName] ne "dsm_tap_1"} { continue }
        set box [$inst getBBox]
        if {![dict exists $found [$box yMin]]} {
            error "tap_rows: [$inst getName] stands on no row"
        }
        set r [dict get $found [$box yMin]]
        if {[$inst getOrient] in {MY R180}} {
            set x [expr {[$box xMax] / double($unit) - $contact_x}]
        } else {
            set x [expr {[$box xMin] / double($unit) + $contact_x}]
        }
        if {[string match ENDCAP_* [$inst getName]]} {
            set kind endcap
        } else {
            set kind tap
        }
        lappend lines [format "tap_rows: %s %d %.3f %s" $kind $r $x [$inst getName]]
    }
    lappend lines "tap_rows: done $index rows"
    puts [join $lines \n]

    # -------------------------------------------------------------------------
    # Reach
    # -------------------------------------------------------------------------

    lassign [tap_reach::read_rows [join $lines \n]] measured
    foreach line [tap_reach::summary $measured] {
        puts "tap_reach: $line"
    }
}

proc compare_rows {a b} {
    return [expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}]
}

proc compare_insts {a b} {
    set ay [[$a getBBox] yMin]
    set by [[$b getBBox] yMin]
    if {$ay != $by} {
        return [expr {$ay - $by}]
    }
    return [expr {[[$a getBBox] xMin] - [[$b getBBox] xMin]}]
}

# Measurement, with the bare message on failure
if {[catch measure message]} {
    puts stderr $message
    exit 1
}
