# =============================================================================
# figures.tcl  Datasheet table of a cell's Liberty figures
# =============================================================================

# Rows of one corner: name, unit and value as the Liberty prints it
proc char::figure_rows {cell data tables limits slew_ns} {
    variable specify_point
    lassign $specify_point i j
    set rows {}
    foreach pin [cell_inputs $cell] {
        lappend rows [list "Capacitance of $pin" fF [number [dict get $data capacitance $pin mean]]]
    }
    dict for {condition value} [dict get $data leakage] {
        if {$condition eq ""} { continue }
        lappend rows [list "Leakage when $condition" pW [number $value]]
    }
    lappend rows [list "Input slew of the point" ns [number $slew_ns]]
    dict for {arc table} $tables {
        lassign $arc pin output
        set from [expr {[llength [cell_outputs $cell]] > 1 ? "$pin to $output" : $pin}]
        foreach {name edge figure unit} {
            "Rise delay"  rise delay  ns
            "Fall delay"  fall delay  ns
            "Rise slew"   rise slew   ns
            "Fall slew"   fall slew   ns
            "Rise energy" rise energy fJ
            "Fall energy" fall energy fJ
        } {
            if {![dict exists $table [list $edge $i $j]]} {
                error "char: $cell has no $edge entry from $pin at the specify point $i $j"
            }
            lappend rows [list "$name from $from" $unit [number [dict get $table [list $edge $i $j] $figure]]]
        }
    }
    lappend rows [list max_capacitance fF [number [dict get $limits capacitance]]] \
        [list max_transition ns [number [dict get $limits transition]]]
    return $rows
}

# Table of every corner, in reStructuredText between its two marks
proc char::figures_text {cell corner_names corner_rows} {
    set first [lindex $corner_rows 0]
    foreach rows $corner_rows name $corner_names {
        if {[lmap row $rows {lindex $row 0}] ne [lmap row $first {lindex $row 0}]} {
            error "char: the figures of $cell differ in kind at $name"
        }
    }
    set headings [concat Figure Unit [lmap name $corner_names {lindex [split $name _] 0}]]
    set table {}
    for {set index 0} {$index < [llength $first]} {incr index} {
        lassign [lindex $first $index] figure unit
        set line [list $figure $unit]
        foreach rows $corner_rows {
            lappend line [lindex $rows $index 2]
        }
        lappend table $line
    }
    set lines [list \
        ".. =============================================================================" \
        ".. ${cell}_figures.rst  Liberty figures of $cell, by char/characterise.tcl" \
        ".. =============================================================================" \
        "" ".. table-start" "" {*}[rst::table $headings $table]]
    lappend lines "" ".. table-end"
    return "[join $lines \n]\n"
}
