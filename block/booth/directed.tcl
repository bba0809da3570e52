# =============================================================================
# directed.tcl  Writes the directed Booth records from the model
# =============================================================================

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval directed {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # The study's worked example, then MR of 0, +1, -2 in group 0, +2 in
    # group 1, 127, -1 and -128, each with MD of 127 and -128
    variable pairs {
        {0x48 0x36}
        {0x00 0x7f} {0x00 0x80}
        {0x01 0x7f} {0x01 0x80}
        {0x02 0x7f} {0x02 0x80}
        {0x06 0x7f} {0x06 0x80}
        {0x7f 0x7f} {0x7f 0x80}
        {0xff 0x7f} {0xff 0x80}
        {0x80 0x7f} {0x80 0x80}
    }
}

proc directed::record {mr md} {
    set groups [booth::select $mr $md]
    set digits {}
    set words  {}
    set signs  ""
    foreach group [lreverse $groups] {
        lassign $group a b c partial
        lappend digits [format %+d [booth::digit $a $b $c]]
        lappend words  [format %09b $partial]
        append signs $a
    }
    set product [booth::product [lmap group $groups {lindex $group 3}] [lmap group $groups {lindex $group 0}]]
    return [format "%02x %02x %s %s %s %d" $mr $md [join $digits] [join $words] $signs $product]
}

proc directed::text {} {
    variable pairs
    set lines [list \
        "# =============================================================================" \
        "# booth_directed.txt  Directed Booth records, by block/booth/directed.tcl" \
        "# =============================================================================" \
        "#" \
        "# MR MD (hex), digits of groups 3 to 0, PP3 PP2 PP1 PP0, A3 to A0, MR x MD." \
        "# Each record was checked by reading it against the encoding table of the" \
        "# architecture, section 9.1."]
    foreach pair $pairs {
        lappend lines [record {*}$pair]
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts -nonewline [directed::text]
}
