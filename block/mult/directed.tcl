# =============================================================================
# directed.tcl  Writes the directed multiplier records from the model
# =============================================================================

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval directed {
    # The study's worked example, then every pair of the extremes
    variable example  {0x48 0x36}
    variable extremes {-128 -1 0 1 127}
}

proc directed::record {mr md} {
    return [format "%02x %02x %d %d %d %016b" $mr $md [booth::signed8 $mr] [booth::signed8 $md] \
        [mult::product $mr $md] [mult::word $mr $md]]
}

proc directed::text {} {
    variable example
    variable extremes
    set lines [list \
        "# =============================================================================" \
        "# mult_directed.txt  Directed multiplier records, by block/mult/directed.tcl" \
        "# =============================================================================" \
        "#" \
        "# MR MD (hex), MR and MD as signed numbers, MR x MD, P (binary)." \
        [record {*}$example]]
    foreach mr $extremes {
        foreach md $extremes {
            lappend lines [record [expr {$mr & 0xff}] [expr {$md & 0xff}]]
        }
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts -nonewline [directed::text]
}
