# =============================================================================
# path_sum.tcl  Hand sum of a timed path's Liberty delays
# =============================================================================

namespace eval path_sum {
    variable limit_pct 10.0
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

# A report_checks path with the fields slew, cap and input_pins. Gives a dict
# of port delay, arrival and stages, each stage {instance cell from to edge
# slew load delay}, with the slew at the cell's input pin.
proc path_sum::parse {text} {
    set stages  {}
    set pending ""
    set port    ""
    set arrival ""
    foreach line [split $text \n] {
        if {[regexp {^\s*([0-9.]+)\s+data arrival time\s*$} $line -> arrival]} {
            continue
        }
        if {[regexp {^\s*([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+(\^|v)\s+(\S+) \(in\)\s*$} \
                $line -> cap slew delay time edge name]} {
            set port $delay
            continue
        }
        if {[regexp {^\s*([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+(\^|v)\s+([^/\s]+)/(\w+) \((\w+)\)\s*$} \
                $line -> slew delay time edge instance pin cell]} {
            set pending [list $instance $cell $pin $slew]
            continue
        }
        if {[regexp {^\s*([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+(\^|v)\s+([^/\s]+)/(\w+) \((\w+)\)\s*$} \
                $line -> load slew delay time edge instance pin cell]} {
            if {$pending eq "" || [lindex $pending 0] ne $instance} {
                error "path_sum: output $instance/$pin has no input pin line before it"
            }
            lappend stages [list $instance $cell [lindex $pending 2] $pin \
                [expr {$edge eq "^" ? "rise" : "fall"}] [lindex $pending 3] $load $delay]
            set pending ""
            continue
        }
        if {[regexp {^\s*[0-9.]+\s+[0-9.]+\s+[0-9.]+\s+(\^|v)\s+\S+ \(out\)\s*$} $line]} {
            continue
        }
        if {[regexp {\(\w+\)\s*$} $line]} {
            error "path_sum: unread path line '[string trim $line]'"
        }
    }
    if {$arrival eq ""} {
        error "path_sum: the report has no data arrival time"
    }
    if {$port eq ""} {
        error "path_sum: the report has no input port line"
    }
    if {![llength $stages]} {
        error "path_sum: the report has no cell on its path"
    }
    return [dict create port $port arrival $arrival stages $stages]
}

# -----------------------------------------------------------------------------
# Liberty
# -----------------------------------------------------------------------------

# Body of the group that opens at start, braces balanced
proc path_sum::group {text start} {
    set open [string first "\{" $text $start]
    if {$open < 0} {
        error "path_sum: a Liberty group has no body"
    }
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $open $index]
                }
            }
        }
    }
    error "path_sum: a Liberty group is not closed"
}

proc path_sum::numbers {list what} {
    set values [lmap value [split [string map {\" "" \\ ""} $list] ,] {string trim $value}]
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "path_sum: $what holds '$value'"
        }
    }
    return [lmap value $values {expr {double($value)}}]
}

# Slew index, load index and delay rows of one arc and output edge
proc path_sum::table {text cell from to edge} {
    set start [string first "lu_table_template (dsm_delay)" $text]
    if {$start < 0} {
        error "path_sum: the Liberty has no template dsm_delay"
    }
    set template [group $text $start]
    if {![regexp {index_1\s*\(\s*"([^"]*)"} $template -> slews]
            || ![regexp {index_2\s*\(\s*"([^"]*)"} $template -> loads]} {
        error "path_sum: the template dsm_delay has no indexes"
    }
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "path_sum: the Liberty has no cell $cell"
    }
    set body  [group $text $start]
    set start [string first "pin ($to)" $body]
    if {$start < 0} {
        error "path_sum: $cell has no pin $to"
    }
    set pin [group $body $start]
    set position 0
    while {[set start [string first "timing ()" $pin $position]] >= 0} {
        set timing [group $pin $start]
        set position [expr {$start + [string length $timing]}]
        if {![regexp [format {related_pin\s*:\s*"%s"\s*;} $from] $timing]} { continue }
        if {![regexp [format {cell_%s\s*\(dsm_delay\)\s*\{\s*values\s*\(([^;]*)\);} $edge] $timing -> rows]} {
            error "path_sum: $cell $from to $to has no cell_$edge table"
        }
        set values [lmap row [regexp -all -inline {"[^"]*"} $rows] {numbers $row "$cell cell_$edge"}]
        return [list [numbers $slews "index_1"] [numbers $loads "index_2"] $values]
    }
    error "path_sum: $cell has no arc from $from to $to"
}

# Bilinear in slew and load, and linear past the table edges, as OpenSTA
# reads a table
proc path_sum::segment {index value} {
    set last [expr {[llength $index] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$value < [lindex $index [expr {$i + 1}]]} { break }
    }
    set low  [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    return [list $i [expr {double($value - $low) / ($high - $low)}]]
}

proc path_sum::lookup {table slew load} {
    lassign $table slews loads values
    if {[llength $values] != [llength $slews]} {
        error "path_sum: a table of [llength $values] rows for [llength $slews] slews"
    }
    lassign [segment $slews $slew] i u
    lassign [segment $loads $load] j v
    set a [lindex $values $i $j]
    set b [lindex $values $i [expr {$j + 1}]]
    set c [lindex $values [expr {$i + 1}] $j]
    set d [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    foreach corner [list $a $b $c $d] {
        if {$corner eq ""} {
            error "path_sum: a table row is short of the load index"
        }
    }
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# -----------------------------------------------------------------------------
# Sum
# -----------------------------------------------------------------------------

# The port's delay as reported, and each cell's table delay at its reported
# input slew and load. Gives the sum, the arrival and the error in percent.
proc path_sum::compare {report liberty} {
    set path [parse $report]
    set sum  [dict get $path port]
    foreach stage [dict get $path stages] {
        lassign $stage instance cell from to edge slew load
        set sum [expr {$sum + [lookup [table $liberty $cell $from $to $edge] $slew $load]}]
    }
    set arrival [dict get $path arrival]
    return [list $sum $arrival [expr {($arrival - $sum) / $sum * 100.0}]]
}

proc path_sum::read_file {path} {
    if {![file readable $path]} {
        error "path_sum: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc path_sum::main {report liberty} {
    variable limit_pct
    lassign [compare [read_file $report] [read_file $liberty]] sum arrival error
    puts [format "path_sum: %s, hand sum %.1f ns, OpenSTA %.1f ns, error %+.2f %%" \
        [file tail $report] $sum $arrival $error]
    if {abs($error) > $limit_pct} {
        error "path_sum: OpenSTA's arrival is [format %.2f $error] % off the hand sum, past $limit_pct %"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [catch {path_sum::main {*}$argv} message]} {
        puts stderr [expr {[llength $argv] != 2 ? "usage: tclsh path_sum.tcl REPORT LIBERTY" : $message}]
        exit 1
    }
}
