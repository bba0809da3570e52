# =============================================================================
# block.test  Gates of the block flow on Liberty limits and antennas
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block flow judge.tcl]
set cases [file join $root tests cases]
set runs  [file join $root build tests block]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A report in the form of limits_report.tcl, one {slew capacitance} pair of
# {pin limit value slack verdict} for each corner
proc report {corners {antennas 0} {end end}} {
    set lines {}
    dict for {corner checks} $corners {
        lappend lines "corner $corner"
        foreach check {slew capacitance} row $checks {
            lassign $row pin limit value slack verdict
            lappend lines "max $check" "" "Pin   Limit   Value   Slack" "----------------------" \
                [format "%-20s %9.3f %9.3f %9.3f (%s)" $pin $limit $value $slack $verdict] ""
        }
    }
    lappend lines "antenna_violations $antennas"
    if {$end ne ""} { lappend lines $end }
    return "[join $lines \n]\n"
}

proc row {pin limit value} {
    set slack [expr {$limit - $value}]
    return [list $pin $limit $value $slack [expr {$slack < 0 ? "VIOLATED" : "MET"}]]
}

set clean [dict create \
    tt [list [row g2_bit2/Y 3050.1 1143.615] [row {MD[5]} 71.178 67.314]] \
    ss [list [row g2_bit2/Y 9971.0 3724.075] [row {MD[5]} 71.178 67.314]]]

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

test block-1.1 {a report within every limit passes} -body {
    judge::failures [judge::parse [report $clean]] {tt ss}
} -result {}

test block-1.2 {a load just past max_capacitance fails} -body {
    set corners [dict replace $clean ss [list [row g2_bit2/Y 9971.0 3724.075] [row {MD[5]} 71.178 71.179]]]
    judge::failures [judge::parse [report $corners]] {tt ss}
} -result {{max capacitance at ss: MD[5] has 71.179 against 71.178}}

test block-1.3 {a load just under max_capacitance passes} -body {
    set corners [dict replace $clean ss [list [row g2_bit2/Y 9971.0 3724.075] [row {MD[5]} 71.178 71.177]]]
    judge::failures [judge::parse [report $corners]] {tt ss}
} -result {}

test block-1.4 {a slew just past max_transition fails} -body {
    set corners [dict replace $clean tt [list [row g2_bit2/Y 3050.1 3050.101] [row {MD[5]} 71.178 67.314]]]
    judge::failures [judge::parse [report $corners]] {tt ss}
} -result {{max slew at tt: g2_bit2/Y has 3050.101 against 3050.100}}

test block-1.5 {one antenna violation fails} -body {
    judge::failures [judge::parse [report $clean 1]] {tt ss}
} -result {{check_antennas found 1 violations}}

test block-1.6 {a corner the report lacks fails} -body {
    judge::failures [judge::parse [report [dict remove $clean ss]]] {tt ss}
} -result {{corner ss is not reported}}

# -----------------------------------------------------------------------------
# Load ratio
# -----------------------------------------------------------------------------

test block-2.1 {the greater load ratio is given, ss heavier, in either order} -body {
    set heavy [list [row g2_bit2/Y 9971.0 3724.075] [row {MD[1]} 71.178 70.0]]
    set first  [dict create tt [lindex [dict get $clean tt]] ss $heavy]
    set second [dict create ss $heavy tt [lindex [dict get $clean tt]]]
    list [lrange [judge::load_ratio [judge::parse [report $first]]] 1 2] \
         [lrange [judge::load_ratio [judge::parse [report $second]]] 1 2]
} -result {{{MD[1]} ss} {{MD[1]} ss}}

test block-2.2 {the ratio is the load over max_capacitance} -body {
    format %.4f [lindex [judge::load_ratio [judge::parse [report $clean]]] 0]
} -result 0.9457

# -----------------------------------------------------------------------------
# Reports that cannot be read
# -----------------------------------------------------------------------------

test block-3.1 {a missing report fails} -body {
    judge::main [file join $runs no_such.rpt] {tt ss}
} -returnCodes error -match glob -result {judge: no report*}

test block-3.2 {a report cut short fails} -body {
    judge::parse [report $clean 0 ""]
} -returnCodes error -result {judge: the report has no end, so it is cut short}

test block-3.3 {a garbled line fails} -body {
    judge::parse [string map {(MET) (MXT)} [report $clean]]
} -returnCodes error -match glob -result {judge: garbled line*}

test block-3.4 {a value that is not a number fails} -body {
    judge::parse [string map {67.314 nan} [report $clean]]
} -returnCodes error -match glob -result {judge: garbled line*}

test block-3.5 {a corner without its capacitance line fails} -body {
    set text [report $clean]
    set at [string first "max capacitance" $text]
    set text [string replace $text $at [expr {[string first "corner ss" $text] - 1}] ""]
    judge::parse $text
} -returnCodes error -result {judge: corner tt has no max capacitance line}

test block-3.6 {a report without the antenna count fails} -body {
    judge::parse [string map {"antenna_violations 0\n" ""} [report $clean]]
} -returnCodes error -result {judge: the report has no antenna count}

test block-3.7 {an empty report fails} -body {
    judge::parse ""
} -returnCodes error -result {judge: the report has no end, so it is cut short}

# -----------------------------------------------------------------------------
# OpenSTA on a planted netlist and on the routed block
# -----------------------------------------------------------------------------

proc overload_report {} {
    global root runs
    file mkdir $runs
    set path [file join $runs overload.rpt]
    file delete $path
    set script [write_text [file join $runs overload.tcl] [join [list \
        "define_corners tt ss" \
        "read_liberty -corner tt [file join $root lib dsm_tt_025C_0v50.lib]" \
        "read_liberty -corner ss [file join $root lib dsm_ss_025C_0v50.lib]" \
        "read_verilog [file join $root tests cases block_overload.v]" \
        "link_design block_overload" \
        "read_sdc [file join $root block booth booth.sdc]" \
        "source [file join $root block flow limits_report.tcl]" \
        "limits_report $path {tt ss} 0" \
        "exit"] \n]]
    if {[auto_execok sta] eq ""} {
        error "sta is not on the PATH"
    }
    exec sta -no_init -exit $script 2>@1
    return $path
}

# Twenty XNOR A inputs also slow the driver's edge past max_transition, so
# each corner breaks both limits.
test block-4.1 {a net loaded past max_capacitance fails the gate} -body {
    judge::main [overload_report] {tt ss}
} -returnCodes error -result {judge: the block breaks 4 limits}

# Twenty dsm_xnor2_2 A inputs at the typical corner, by hand from the Liberty
test block-4.2 {OpenSTA's load of the planted net is twenty XNOR inputs} -body {
    set channel [open [overload_report]]
    set result [judge::parse [read $channel]]
    close $channel
    lassign [dict get $result corners tt capacitance] pin limit value
    set channel [open [file join $root lib dsm_tt_025C_0v50.lib]]
    set text [read $channel]
    close $channel
    set cell [string range $text [string first "cell (dsm_xnor2_2)" $text] end]
    regexp {pin \(A\) \{[^\}]*?\mcapacitance\s*:\s*([0-9.]+);} $cell -> unit
    expr {abs($value / (20 * $unit) - 1) < 0.01}
} -result 1

test block-4.3 {the routed block passes the gate} -body {
    set channel [open [file join $root build block limits.rpt]]
    set result [judge::parse [read $channel]]
    close $channel
    judge::failures $result {tt ss}
} -result {}

cleanupTests
