# =============================================================================
# netlist.tcl  Writes the gate-level Booth selection, booth.v
# =============================================================================

namespace eval netlist {
    variable root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable groups 4
    variable width  9
}

# -----------------------------------------------------------------------------
# Instances
# -----------------------------------------------------------------------------

proc netlist::cell {kind name args} {
    set pins [lmap {pin net} $args {format ".%s(%s)" $pin $net}]
    return [format "    %-11s %-12s (%s);" $kind $name [join $pins ", "]]
}

# The encoder of one group, from the rows of the architecture, section 9.1:
# A = MR[i+1], !B = XNOR(MR[i], MR[i-1]), C = (MR[i+1] ^ MR[i]) & !B. A
# dsm_buf_4 drives each of the lines A, B and C, which fan out to the nine
# bits of the group (section 9.4). MR[-1] is a tie's LO output, the net low
# unless another is given.
proc netlist::encoder {group {low low}} {
    set i     [expr {2 * $group}]
    set g     g$group
    set lower [expr {$i == 0 ? $low : "MR\[[expr {$i - 1}]\]"}]
    return [list \
        "    // group $group, MR\[[expr {$i + 1}]:[expr {$i - 1}]\]" \
        [cell dsm_buf_4   ${g}_sign     A "MR\[[expr {$i + 1}]\]" Y "A\[$group\]"] \
        [cell dsm_xnor2_2 ${g}_single_n A "MR\[$i\]" B $lower Y ${g}_bn] \
        [cell dsm_inv_2   ${g}_single   A ${g}_bn Y ${g}_bd] \
        [cell dsm_buf_4   ${g}_single_b A ${g}_bd Y ${g}_b] \
        [cell dsm_xor2_2  ${g}_differ   A "MR\[[expr {$i + 1}]\]" B "MR\[$i\]" Y ${g}_x] \
        [cell dsm_and2_2  ${g}_double   A ${g}_x B ${g}_bn Y ${g}_cd] \
        [cell dsm_buf_4   ${g}_double_b A ${g}_cd Y ${g}_c]]
}

# Bit k is ((B & MD[k]) ^ (C & MD[k-1])) ^ A, with MD[8] = MD[7] and MD[-1] = 0.
# Bits 7 and 8 share the AND of B and MD[7]. Bit 0 has no C term, so one XOR
# forms it. The select and sign lines, which fan out to eight bits, enter on
# pin B, the smaller input of each cell, and the MD lines, which come from
# outside, on pin A. With the top complemented, as the multiplier's sign
# extension needs, a dsm_xor2_2 in place of the last XNOR gives the net
# gG_top_n = !PPg[8] at no cost in cells.
proc netlist::selection {group {top plain}} {
    variable width
    if {$top ni {plain complemented}} {
        error "netlist: the top bit is plain or complemented, not '$top'"
    }
    set g $group
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        set bit "PP$g\[$k\]"
        if {$k < $width - 1} {
            lappend lines [cell dsm_and2_2 g${g}_by_md$k A "MD\[$k\]" B g${g}_b Y g${g}_single$k]
        }
        set single g${g}_single[expr {min($k, $width - 2)}]
        if {$k == 0} {
            lappend lines [cell dsm_xor2_2 g${g}_bit$k A $single B "A\[$g\]" Y $bit]
            continue
        }
        set lower [expr {$k - 1}]
        set last  dsm_xnor2_2
        if {$k == $width - 1 && $top eq "complemented"} {
            set last dsm_xor2_2
            set bit  g${g}_top_n
        }
        lappend lines \
            [cell dsm_and2_2  g${g}_cy_md$k A "MD\[$lower\]" B g${g}_c Y g${g}_double$k] \
            [cell dsm_xnor2_2 g${g}_mix$k   A $single B g${g}_double$k Y g${g}_pair$k] \
            [cell $last       g${g}_bit$k   A g${g}_pair$k B "A\[$g\]" Y $bit]
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Module
# -----------------------------------------------------------------------------

proc netlist::text {} {
    variable groups
    variable width
    set top [expr {$width - 1}]
    set lines [list \
        "// =============================================================================" \
        "// booth.v  Booth selection on dsm cells, by block/booth/netlist.tcl" \
        "// =============================================================================" \
        "" \
        "module booth (" \
        "    input  \[7:0\] MR," \
        "    input  \[7:0\] MD,"]
    for {set g 0} {$g < $groups} {incr g} {
        lappend lines "    output \[$top:0\] PP$g,"
    }
    lappend lines "    output \[[expr {$groups - 1}]:0\] A" ");" ""

    # nets
    set nets {low}
    for {set g 0} {$g < $groups} {incr g} {
        lappend nets g${g}_bn g${g}_bd g${g}_b g${g}_x g${g}_cd g${g}_c
        for {set k 0} {$k < $width} {incr k} {
            if {$k < $width - 1} { lappend nets g${g}_single$k }
            if {$k > 0} { lappend nets g${g}_double$k g${g}_pair$k }
        }
    }
    foreach net $nets {
        lappend lines "    wire $net;"
    }
    lappend lines "" "    // MR\[-1\]" [cell dsm_tie_1 tie HI "" LO low]
    for {set g 0} {$g < $groups} {incr g} {
        lappend lines "" {*}[encoder $g] "" {*}[selection $g]
    }
    lappend lines "" "endmodule"
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $netlist::root block booth booth.v]}]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [netlist::text]
    close $channel
    puts "netlist: wrote $path"
}
