# =============================================================================
# tap_reach.tcl  Latch-up reach of dsm_tap_1 along placed rows
# =============================================================================

# Magic's full rules grow a tap contact, a 0.17 um square, by 14.915 um in
# steps that stop at well edges, so a diffusion passes up to 15.000 um from
# the contact centre. A merged well band is 5.44 um tall, well under the
# reach, so only the horizontal distance to the contact edge counts.

namespace eval tap_reach {
    variable reach         14.915
    variable contact_half  0.085
    variable edge_keep     0.135
    variable tolerance     1e-6
}

# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

proc tap_reach::number {value what} {
    if {![string is double -strict $value]} {
        error "tap_reach: $what '$value' is not a number"
    }
    return $value
}

proc tap_reach::positions {taps} {
    if {[catch {llength $taps} count]} {
        error "tap_reach: tap list '$taps' is not a Tcl list"
    }
    if {$count == 0} {
        error "tap_reach: no tap contact in the well"
    }
    set sorted {}
    foreach x $taps {
        lappend sorted [number $x "tap position"]
    }
    return [lsort -real $sorted]
}

# -----------------------------------------------------------------------------
# Worst diffusion in one well span
# -----------------------------------------------------------------------------

# Distance from the diffusion points first..last to the nearest contact edge,
# as {distance x} at the worst point. The worst lies at a span end or halfway
# between two neighbouring contacts, so only those points are tried.
proc tap_reach::span_worst {first last taps} {
    variable contact_half
    number $first "span start"
    number $last  "span end"
    if {$first > $last} {
        error "tap_reach: span start $first lies past its end $last"
    }
    set taps [positions $taps]

    set candidates [list $first $last]
    foreach left [lrange $taps 0 end-1] right [lrange $taps 1 end] {
        set middle [expr {($left + $right) / 2.0}]
        if {$middle > $first && $middle < $last} {
            lappend candidates $middle
        }
    }

    set worst -1.0
    set where $first
    foreach x $candidates {
        set nearest Inf
        foreach tap $taps {
            set nearest [expr {min($nearest, abs($x - $tap))}]
        }
        set distance [expr {max(0.0, $nearest - $contact_half)}]
        if {$distance > $worst} {
            set worst $distance
            set where $x
        }
    }
    return [list $worst $where]
}

proc tap_reach::passes {distance} {
    variable reach
    variable tolerance
    return [expr {[number $distance "distance"] <= $reach + $tolerance}]
}

# -----------------------------------------------------------------------------
# Rows and their shared wells
# -----------------------------------------------------------------------------

# Upper and lower well of a row by its orientation. R0 rows carry the n-well
# on top, flipped rows (MX) at the bottom.
proc tap_reach::wells {orient} {
    switch -- $orient {
        R0 - MY   { return {nwell pwell} }
        MX - R180 { return {pwell nwell} }
        default   { error "tap_reach: unknown row orientation '$orient'" }
    }
}

# Each row is {orient start end taps}, rows listed from the bottom up. A
# row's upper well merges with the lower well of the row above when both are
# of one kind, and the taps of both rows then serve both halves. Per row the
# result is {orient first last {well taps} {well taps}}, lower half first,
# with first..last the diffusion span of the row.
proc tap_reach::halves {rows} {
    variable edge_keep
    if {[catch {llength $rows} count] || $count == 0} {
        error "tap_reach: no rows"
    }

    set index 0
    foreach row $rows {
        if {[catch {llength $row} fields] || $fields != 4} {
            error "tap_reach: row $index '$row' is not {orient start end taps}"
        }
        lassign $row orient start end row_taps
        lassign [wells $orient] top bottom
        number $start "row $index start"
        number $end   "row $index end"
        set orients($index) $orient
        set first($index)   [expr {$start + $edge_keep}]
        set last($index)    [expr {$end - $edge_keep}]
        set upper($index)   $top
        set lower($index)   $bottom
        set taps($index)    $row_taps
        incr index
    }

    set result {}
    for {set r 0} {$r < $count} {incr r} {
        set below [expr {$r - 1}]
        set above [expr {$r + 1}]

        set lower_taps $taps($r)
        if {$r > 0 && $upper($below) eq $lower($r)} {
            lappend lower_taps {*}$taps($below)
        }
        set upper_taps $taps($r)
        if {$above < $count && $lower($above) eq $upper($r)} {
            lappend upper_taps {*}$taps($above)
        }

        lappend result [list $orients($r) $first($r) $last($r) \
                            [list $lower($r) $lower_taps] [list $upper($r) $upper_taps]]
    }
    return $result
}

# Per row {orient {well distance x} {well distance x}}, lower half first.
proc tap_reach::rows_worst {rows} {
    set result {}
    set r 0
    foreach row [halves $rows] {
        lassign $row orient first last
        set worst [list $orient]
        foreach half [lrange $row 3 end] {
            lassign $half well taps
            if {[catch {span_worst $first $last $taps} found]} {
                error "tap_reach: row $r $well: [regsub {^tap_reach: } $found {}]"
            }
            lappend worst [list $well {*}$found]
        }
        lappend result $worst
        incr r
    }
    return $result
}

# Largest distance over all rows, as {distance row well x}.
proc tap_reach::block_worst {rows} {
    set worst {-1.0 {} {} {}}
    set r 0
    foreach row [rows_worst $rows] {
        foreach half [lrange $row 1 end] {
            lassign $half well distance x
            if {$distance > [lindex $worst 0]} {
                set worst [list $distance $r $well $x]
            }
        }
        incr r
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Output of tap_rows.tcl
# -----------------------------------------------------------------------------

# Reads the "tap_rows:" lines that tap_rows.tcl prints among OpenROAD's own
# messages. Returns the rows as {orient start end taps}, end caps included
# among the taps, and a dict of the end caps alone by row.
proc tap_reach::read_rows {text} {
    set rows    [dict create]
    set endcaps [dict create]
    set done    -1
    foreach line [split $text \n] {
        if {![regexp {^tap_rows:\s*(.*)$} $line -> body]} { continue }
        if {[regexp {^row\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)$} $body -> r orient start end]} {
            if {[dict exists $rows $r]} {
                error "tap_reach: row $r listed twice"
            }
            wells $orient
            number $start "row $r start"
            number $end   "row $r end"
            dict set rows $r [list $orient $start $end {}]
        } elseif {[regexp {^(tap|endcap)\s+(\d+)\s+(\S+)\s+\S+$} $body -> kind r x]} {
            number $x "$kind x in row $r"
            if {![dict exists $rows $r]} {
                error "tap_reach: $kind in row $r before its row line"
            }
            set row [dict get $rows $r]
            lset row 3 [concat [lindex $row 3] $x]
            dict set rows $r $row
            if {$kind eq "endcap"} {
                dict lappend endcaps $r $x
            }
        } elseif {![regexp {^done\s+(\d+)\s+rows$} $body -> done]} {
            error "tap_reach: unparsed line '$line'"
        }
    }
    if {$done < 0} {
        error "tap_reach: tap_rows output has no closing line"
    }
    if {$done != [dict size $rows]} {
        error "tap_reach: tap_rows reports $done rows but lists [dict size $rows]"
    }

    set list {}
    for {set r 0} {$r < $done} {incr r} {
        if {![dict exists $rows $r]} {
            error "tap_reach: row $r missing from tap_rows output"
        }
        lappend list [dict get $rows $r]
    }
    return [list $list $endcaps]
}

# First contact and distinct pitches of one row, relative to its start.
proc tap_reach::row_pattern {row} {
    lassign $row orient start end taps
    set sorted [lsort -real $taps]
    if {![llength $sorted]} {
        return [list {} {}]
    }
    set first [format %.3f [expr {[lindex $sorted 0] - $start}]]
    set pitches {}
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        lappend pitches [format %.3f [expr {$right - $left}]]
    }
    return [list $first [lsort -unique -real $pitches]]
}

# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

# One line a row with its first contact, pitches, the distances at the row
# start and end and the worst point of each well, then the block verdict.
proc tap_reach::summary {rows} {
    variable reach
    set lines {}
    set r 0
    foreach row $rows split [halves $rows] worst [rows_worst $rows] {
        lassign [row_pattern $row] first pitches
        lassign $split orient from to
        set ends {}
        foreach point [list $from $to] {
            set distance 0.0
            foreach half [lrange $split 3 end] {
                lassign $half well taps
                set distance [expr {max($distance, [lindex [span_worst $point $point $taps] 0])}]
            }
            lappend ends $distance
        }
        set line [format "row %-2d %-3s first %7s  pitch %-13s  start %6.3f  end %6.3f" \
                      $r $orient $first [join $pitches ,] {*}$ends]
        foreach half [lrange $worst 1 end] {
            lassign $half well distance x
            append line [format "  %s %6.3f at %7.3f" $well $distance $x]
        }
        lappend lines $line
        incr r
    }
    lassign [block_worst $rows] distance r well x
    set verdict [expr {[passes $distance] ? "holds" : "fails"}]
    lappend lines [format "worst %.3f um in row %d %s at x %.3f, reach %.3f um %s" \
                       $distance $r $well $x $reach $verdict]
    return $lines
}
