# =============================================================================
# drive.tcl  Drive ratios of the timed cells against dsm_inv_2
# =============================================================================

namespace eval char {
    variable drive_cell   dsm_inv_2
    variable drive_pin    A
    variable drive_margin 1.25
}

# -----------------------------------------------------------------------------
# Slopes
# -----------------------------------------------------------------------------

# Each entry is {edge case load delay}, delays in ns and loads in fF, at the
# middle input slew. Gives edge to case to the slope in ns/fF between the two
# largest loads.
proc char::drive_slopes {label entries} {
    set delays [dict create]
    foreach entry $entries {
        if {[llength $entry] != 4} {
            error "char: $label: drive entry '$entry' is not edge, case, load and delay"
        }
        lassign $entry edge case load delay
        if {$edge ni {rise fall}} {
            error "char: $label: drive entry has edge '$edge'"
        }
        foreach value [list $load $delay] {
            if {![string is double -strict $value] || $value != $value} {
                error "char: $label: drive entry '$entry' holds '$value', no number"
            }
        }
        dict set delays $edge $case $load $delay
    }
    if {![dict size $delays]} {
        error "char: $label: no delay to take a drive slope from"
    }
    set slopes [dict create]
    dict for {edge cases} $delays {
        dict for {case points} $cases {
            set loads [lsort -real [dict keys $points]]
            if {[llength $loads] < 2} {
                error "char: $label: $edge $case has [llength $loads] load, not two"
            }
            set upper [lindex $loads end]
            set lower [lindex $loads end-1]
            dict set slopes $edge $case [expr {([dict get $points $upper] - [dict get $points $lower])
                / ($upper - $lower)}]
        }
    }
    return $slopes
}

# -----------------------------------------------------------------------------
# Ratios
# -----------------------------------------------------------------------------

# Drive number at the end of the cell name
proc char::drive_number {cell} {
    if {![regexp {_([0-9]+)$} $cell -> number] || $number < 1} {
        error "char: $cell has no drive number at the end of its name"
    }
    return [scan $number %d]
}

proc char::drive_limit {cell} {
    variable drive_margin
    return [expr {$drive_margin * 2.0 / [drive_number $cell]}]
}

# Slopes are cell to corner to arc to edge to case to slope. Gives one row a
# cell, arc, edge and corner: the greatest ratio over the side states, the
# state that gave it and the limit. Every state is compared before any is
# chosen, so a state that misses cannot hide behind a slower one.
proc char::drive_ratios {slopes} {
    variable drive_cell
    variable drive_pin
    if {![dict exists $slopes $drive_cell]} {
        error "char: no drive slopes of $drive_cell, the reference of the drive rule"
    }
    set rows {}
    dict for {cell corners} $slopes {
        set limit [drive_limit $cell]
        dict for {corner arcs} $corners {
            set reference_arc [list $drive_pin Y]
            if {![dict exists $slopes $drive_cell $corner $reference_arc]} {
                error "char: no drive slope of $drive_cell at $corner"
            }
            dict for {arc edges} $arcs {
                foreach edge {rise fall} {
                    if {![dict exists $edges $edge]} {
                        error "char: $cell [join $arc { to }] at $corner has no $edge slope"
                    }
                    set reference [reference_slope $slopes $corner $edge]
                    set worst ""
                    dict for {case slope} [dict get $edges $edge] {
                        if {![string is double -strict $slope] || $slope != $slope || $slope <= 0} {
                            error "char: $cell [join $arc { to }] $edge, $case at $corner has slope '$slope'"
                        }
                        set ratio [expr {$slope / $reference}]
                        if {$worst eq "" || $ratio > $worst} {
                            set worst $ratio
                            set state $case
                        }
                    }
                    lappend rows [dict create cell $cell arc $arc edge $edge corner $corner \
                        ratio $worst case $state limit $limit]
                }
            }
        }
    }
    return $rows
}

proc char::reference_slope {slopes corner edge} {
    variable drive_cell
    variable drive_pin
    set cases [dict get $slopes $drive_cell $corner [list $drive_pin Y]]
    if {![dict exists $cases $edge] || [dict size [dict get $cases $edge]] != 1} {
        error "char: $drive_cell at $corner has no single $edge slope"
    }
    set slope [lindex [dict values [dict get $cases $edge]] 0]
    if {![string is double -strict $slope] || $slope <= 0} {
        error "char: $drive_cell $edge slope at $corner is '$slope'"
    }
    return $slope
}

# Worst row of each cell, in the order of the rows
proc char::drive_worst {rows} {
    set worst [dict create]
    foreach row $rows {
        set cell [dict get $row cell]
        if {![dict exists $worst $cell] || [dict get $row ratio] > [dict get $worst $cell ratio]} {
            dict set worst $cell $row
        }
    }
    return $worst
}

# A row read back from a table keeps the verdict written beside its rounded ratio.
proc char::drive_meets {row} {
    if {[dict exists $row meets]} {
        return [dict get $row meets]
    }
    return [expr {[dict get $row ratio] <= [dict get $row limit]}]
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

proc char::drive_text {rows} {
    set table {}
    foreach row $rows {
        lassign [dict get $row arc] pin output
        lappend table [list [dict get $row cell] "$pin to $output" [dict get $row edge] \
            [lindex [split [dict get $row corner] _] 0] [format %.3f [dict get $row ratio]] \
            [format %.3f [dict get $row limit]] [expr {[drive_meets $row] ? "yes" : "no"}]]
    }
    set lines [list \
        ".. =============================================================================" \
        ".. dsm_drive.rst  Drive ratios of the dsm cells, by char/characterise.tcl" \
        ".. =============================================================================" \
        "" ".. table-start" "" \
        {*}[rst::table {Cell Arc Edge Corner Ratio Limit Meets} $table] "" ".. table-end"]
    return "[join $lines \n]\n"
}

# -----------------------------------------------------------------------------
# Pending rows
# -----------------------------------------------------------------------------

# Rows of a written drive table, between its two marks
proc char::read_drive_table {text} {
    set start [string first "\n.. table-start\n" $text]
    set end   [string first "\n.. table-end" $text]
    if {$start < 0 || $end < $start} {
        error "char: the drive table has no table-start and table-end marks"
    }
    set rows {}
    foreach line [split [string range $text $start $end] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp {^dsm_} [lindex $fields 0]]} { continue }
        if {[llength $fields] != 9} {
            error "char: drive table line '[string trim $line]' is not cell, arc, edge, corner, ratio, limit and verdict"
        }
        lassign $fields cell pin to output edge corner ratio limit verdict
        foreach value [list $ratio $limit] {
            if {![string is double -strict $value]} {
                error "char: drive table line '[string trim $line]' holds '$value', no number"
            }
        }
        if {$to ne "to" || $edge ni {rise fall} || $verdict ni {yes no}} {
            error "char: drive table line '[string trim $line]' cannot be read"
        }
        lappend rows [dict create cell $cell arc [list $pin $output] edge $edge corner $corner \
            ratio $ratio limit $limit meets [expr {$verdict eq "yes"}]]
    }
    if {![llength $rows]} {
        error "char: the drive table has no row"
    }
    return $rows
}

# A cell that misses the rule must stand in the pending list as
# plan:drive:CELL with its worst ratio, and a cell that meets it must not.
proc char::drive_pending_misses {rows pending} {
    set listed [dict create]
    foreach line [split $pending \n] {
        if {[regexp {^plan:drive:(\S+)\s+(.*)$} $line -> cell reason]} {
            dict set listed $cell $reason
        }
    }
    set misses {}
    dict for {cell row} [drive_worst $rows] {
        set worst [format %.3f [dict get $row ratio]]
        if {[drive_meets $row]} {
            if {[dict exists $listed $cell]} {
                lappend misses "$cell meets the drive rule at $worst but stands as plan:drive:$cell"
            }
        } elseif {![dict exists $listed $cell]} {
            lappend misses "$cell misses the drive rule at $worst and has no plan:drive:$cell row"
        } elseif {[string first $worst [dict get $listed $cell]] < 0} {
            lappend misses "plan:drive:$cell does not give the worst ratio $worst"
        }
        dict unset listed $cell
    }
    foreach cell [dict keys $listed] {
        lappend misses "plan:drive:$cell names a cell with no drive ratio"
    }
    return $misses
}
