# =============================================================================
# drive.test  Drive ratios of the characteriser against dsm_inv_2
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]

# -----------------------------------------------------------------------------
# Fixtures
# -----------------------------------------------------------------------------

set light 35.589
set heavy 71.178

# Entries of one case whose delay grows by slope ns/fF from base ns
proc case_entries {edge case base slope} {
    return [list [list $edge $case $::light $base] \
        [list $edge $case $::heavy [expr {$base + $slope * ($::heavy - $::light)}]]]
}

# The reference inverter at 10 ns/fF on both edges
proc reference {corner} {
    return [dict create rise {{fall } 10.0} fall {{rise } 10.0}]
}

# Slopes of one arc of one cell beside the reference
proc cell_slopes {cell arc edges {corner tt_025C_0v50}} {
    set slopes [dict create]
    dict set slopes dsm_inv_2 $corner {A Y} [reference $corner]
    dict set slopes $cell $corner $arc $edges
    return $slopes
}

proc ratio_of {rows cell edge} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row edge] eq $edge} {
            return [format %.4f [dict get $row ratio]]
        }
    }
    error "no row of $cell $edge"
}

proc meets_of {rows cell} {
    set verdicts {}
    foreach row $rows {
        if {[dict get $row cell] eq $cell} {
            lappend verdicts [char::drive_meets $row]
        }
    }
    return $verdicts
}

# -----------------------------------------------------------------------------
# Slopes
# -----------------------------------------------------------------------------

test drive-1.1 {the slope is taken between the two largest loads} -body {
    set entries [list {rise s 8.8973 50.0} {rise s 35.589 300.0} {rise s 71.178 655.89}]
    format %.4f [dict get [char::drive_slopes arc $entries] rise s]
} -result 10.0000

test drive-1.2 {the loads may come in any order} -body {
    set entries [list {rise s 71.178 655.89} {rise s 8.8973 50.0} {rise s 35.589 300.0}]
    format %.4f [dict get [char::drive_slopes arc $entries] rise s]
} -result 10.0000

test drive-1.3 {each case keeps its own slope} -body {
    set entries [concat [case_entries fall {rise B} 100.0 1.0] [case_entries fall {fall !B} 300.0 2.0]]
    set slopes [char::drive_slopes arc $entries]
    list [format %.3f [dict get $slopes fall {rise B}]] [format %.3f [dict get $slopes fall {fall !B}]]
} -result {1.000 2.000}

test drive-1.4 {a case at one load fails, naming the arc} -body {
    char::drive_slopes "dsm_xnor2_2 A to Y at tt_025C_0v50" [list {rise s 71.178 655.89}]
} -returnCodes error -result {char: dsm_xnor2_2 A to Y at tt_025C_0v50: rise s has 1 load, not two}

test drive-1.5 {a delay in words fails} -body {
    char::drive_slopes arc [list {rise s 35.589 slow} {rise s 71.178 655.89}]
} -returnCodes error -match glob -result {*holds 'slow', no number}

test drive-1.6 {an entry short of a field fails} -body {
    char::drive_slopes arc [list {rise 35.589 300.0}]
} -returnCodes error -match glob -result {*is not edge, case, load and delay}

test drive-1.7 {no entry fails} -body {
    char::drive_slopes arc {}
} -returnCodes error -result {char: arc: no delay to take a drive slope from}

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

test drive-2.1 {the limit of drive 2 is 1.25, of drive 4 0.625 and of drive 1 2.5} -body {
    list [char::drive_limit dsm_xnor2_2] [char::drive_limit dsm_buf_4] [char::drive_limit dsm_tie_1]
} -result {1.25 0.625 2.5}

test drive-2.2 {a cell name without a drive number fails} -body {
    char::drive_limit nokit_inv
} -returnCodes error -result {char: nokit_inv has no drive number at the end of its name}

test drive-2.3 {a ratio of 1.2501 misses the rule of drive 2} -body {
    set rows [char::drive_ratios [cell_slopes dsm_xnor2_2 {A Y} {rise {s 12.501} fall {s 10.0}}]]
    list [ratio_of $rows dsm_xnor2_2 rise] [meets_of $rows dsm_xnor2_2]
} -result {1.2501 {0 1}}

test drive-2.4 {a ratio of 1.2499 meets the rule of drive 2} -body {
    set rows [char::drive_ratios [cell_slopes dsm_xnor2_2 {A Y} {rise {s 12.499} fall {s 10.0}}]]
    meets_of $rows dsm_xnor2_2
} -result {1 1}

test drive-2.5 {a ratio of 0.6251 misses the rule of drive 4, 0.6249 meets it} -body {
    set over  [char::drive_ratios [cell_slopes dsm_buf_4 {A Y} {rise {s 6.251} fall {s 6.249}}]]
    meets_of $over dsm_buf_4
} -result {0 1}

test drive-2.6 {each edge is compared with the inverter's own edge} -body {
    set slopes [cell_slopes dsm_and2_2 {A Y} {rise {s 12.0} fall {s 2.0}}]
    dict set slopes dsm_inv_2 tt_025C_0v50 {A Y} fall {{rise } 1.0}
    set rows [char::drive_ratios $slopes]
    list [ratio_of $rows dsm_and2_2 rise] [ratio_of $rows dsm_and2_2 fall]
} -result {1.2000 2.0000}

# -----------------------------------------------------------------------------
# Worst ratio
# -----------------------------------------------------------------------------

test drive-3.1 {the greater of two side states counts, greater second} -body {
    set rows [char::drive_ratios [cell_slopes dsm_xnor2_2 {A Y} {rise {{rise B} 10.0 {fall !B} 14.0} fall {s 1.0}}]]
    ratio_of $rows dsm_xnor2_2 rise
} -result 1.4000

test drive-3.2 {the greater of two side states counts, greater first} -body {
    set rows [char::drive_ratios [cell_slopes dsm_xnor2_2 {A Y} {rise {{fall !B} 14.0 {rise B} 10.0} fall {s 1.0}}]]
    ratio_of $rows dsm_xnor2_2 rise
} -result 1.4000

test drive-3.3 {finding D3, a state that misses behind a slower state that passes fails} -body {
    # The state at 1.0 is 100 ns slower at the lighter load, so a table of the
    # slowest state has 1.12 between the loads, while the other state is at 1.4.
    set entries [concat [case_entries rise {rise B} 1100.0 10.0] [case_entries rise {fall !B} 1000.0 14.0] \
        [case_entries fall {rise !B} 100.0 5.0]]
    set table_slope [expr {([lindex [lindex [case_entries rise {fall !B} 1000.0 14.0] 1] 3] - 1100.0)
        / ($::heavy - $::light) / 10.0}]
    set rows [char::drive_ratios [cell_slopes dsm_xnor2_2 {B Y} [char::drive_slopes arc $entries]]]
    list [format %.2f $table_slope] [ratio_of $rows dsm_xnor2_2 rise] [meets_of $rows dsm_xnor2_2]
} -result {1.12 1.4000 {0 1}}

test drive-3.4 {the worst row of a cell is taken across arcs, greater second} -body {
    set rows [list \
        [dict create cell dsm_and2_2 arc {A Y} edge rise corner tt ratio 1.1 limit 1.25] \
        [dict create cell dsm_and2_2 arc {B Y} edge fall corner ss ratio 1.3 limit 1.25]]
    dict get [char::drive_worst $rows] dsm_and2_2 arc
} -result {B Y}

test drive-3.5 {the worst row of a cell is taken across arcs, greater first} -body {
    set rows [list \
        [dict create cell dsm_and2_2 arc {B Y} edge fall corner ss ratio 1.3 limit 1.25] \
        [dict create cell dsm_and2_2 arc {A Y} edge rise corner tt ratio 1.1 limit 1.25]]
    dict get [char::drive_worst $rows] dsm_and2_2 arc
} -result {B Y}

# -----------------------------------------------------------------------------
# Missing and garbled data
# -----------------------------------------------------------------------------

test drive-4.1 {no slopes of the inverter fail} -body {
    char::drive_ratios [dict create dsm_and2_2 {tt_025C_0v50 {{A Y} {rise {s 1.0} fall {s 1.0}}}}]
} -returnCodes error -result {char: no drive slopes of dsm_inv_2, the reference of the drive rule}

test drive-4.2 {an arc without its fall slope fails, naming the cell} -body {
    char::drive_ratios [cell_slopes dsm_and2_2 {A Y} {rise {s 1.0}}]
} -returnCodes error -result {char: dsm_and2_2 A to Y at tt_025C_0v50 has no fall slope}

test drive-4.3 {a slope in words fails, naming the cell} -body {
    char::drive_ratios [cell_slopes dsm_and2_2 {A Y} {rise {s steep} fall {s 1.0}}]
} -returnCodes error -result {char: dsm_and2_2 A to Y rise, s at tt_025C_0v50 has slope 'steep'}

test drive-4.4 {a cell at a corner the inverter lacks fails} -body {
    set slopes [cell_slopes dsm_and2_2 {A Y} {rise {s 1.0} fall {s 1.0}}]
    dict set slopes dsm_and2_2 ss_025C_0v50 {A Y} {rise {s 1.0} fall {s 1.0}}
    char::drive_ratios $slopes
} -returnCodes error -result {char: no drive slope of dsm_inv_2 at ss_025C_0v50}

test drive-4.5 {a negative slope fails} -body {
    char::drive_ratios [cell_slopes dsm_and2_2 {A Y} {rise {s -1.0} fall {s 1.0}}]
} -returnCodes error -match glob -result {*has slope '-1.0'}

# -----------------------------------------------------------------------------
# Second simulation of the inverter
# -----------------------------------------------------------------------------

# Index and middle-slew row of one table of dsm_inv_2 in a Liberty text
proc liberty_row {text table} {
    set template [string first "lu_table_template (dsm_delay)" $text]
    set start    [string first "cell (dsm_inv_2)" $text]
    if {$template < 0 || $start < 0} {
        error "no dsm_delay template or no dsm_inv_2 in the Liberty"
    }
    set quoted {{text} {lmap {all value} [regexp -all -inline {"([^"]*)"} $text] {set value}}}
    lassign [apply $quoted [string range $text $template [expr {$template + 400}]]] slews loads
    set at [string first "$table (dsm_delay)" $text $start]
    if {$at < 0} {
        error "no $table of dsm_inv_2"
    }
    set rows [apply $quoted [string range $text $at [expr {$at + 600}]]]
    set split {{text} {lmap value [split $text ,] {string trim $value}}}
    return [list [apply $split $slews] [apply $split $loads] [apply $split [lindex $rows 2]]]
}

# Delays of the extracted inverter at two loads, one transient each
proc inverter_delays {ramp loads} {
    set library [ngspice::model_library]
    set netlist [file join $::root build extracted dsm_inv_2.spice]
    if {![file readable $netlist]} {
        error "no $netlist; run make extract"
    }
    set lines [list "* dsm_inv_2 at two loads" ".lib \"$library\" tt" ".include \"$netlist\"" \
        ".temp 25" ".option gmin=1e-15" "Vpwr vpwr 0 0.5" "Vmid mid 0 0.25" \
        "Vin in 0 pulse(0 0.5 10n ${ramp}n ${ramp}n 20u 40u)" \
        "Xdut in out vpwr 0 vpwr 0 dsm_inv_2" "Cload out 0 {load}" ".param load = 1f" \
        ".control" "set num_threads = 1"]
    set index 0
    foreach load $loads {
        lappend lines "alterparam load = ${load}f" "reset" "tran 1n 40u" \
            "meas tran in_rise_$index when v(in)=v(mid) rise=1" \
            "meas tran in_fall_$index when v(in)=v(mid) fall=1" \
            "meas tran out_rise_$index when v(out)=v(mid) rise=1" \
            "meas tran out_fall_$index when v(out)=v(mid) fall=1" \
            "let rise_$index = (out_rise_$index - in_fall_$index) * 1e9" \
            "let fall_$index = (out_fall_$index - in_rise_$index) * 1e9" \
            "set rise_$index = \"\$&rise_$index\"" "set fall_$index = \"\$&fall_$index\""
        incr index
    }
    lappend lines "let rise_0 = \$rise_0" "let rise_1 = \$rise_1" "let fall_0 = \$fall_0" "let fall_1 = \$fall_1" \
        "print rise_0" "print rise_1" "print fall_0" "print fall_1" ".endc" ".end"
    set folder [file join $::root build tests drive]
    set path [ngspice::prepare_run $folder inverter.sp "[join $lines \n]\n"]
    set output [dict get [ngspice::run_decks [list $path] 1] $path]
    return [ngspice::figures $output {rise_0 rise_1 fall_0 fall_1}]
}

test drive-5.1 {the inverter's table slopes agree with two transients within 10 %, both edges} -body {
    source [file join $root bench ngspice.tcl]
    set channel [open [file join $root lib dsm_tt_025C_0v50.lib]]
    set text [read $channel]
    close $channel
    set misses {}
    set figures {}
    foreach table {cell_rise cell_fall} edge {rise fall} {
        lassign [liberty_row $text $table] slews loads row
        set light [lindex $loads end-1]
        set heavy [lindex $loads end]
        set table_slope [expr {([lindex $row end] - [lindex $row end-1]) / ($heavy - $light)}]
        if {![llength $figures]} {
            set figures [inverter_delays [expr {[lindex $slews 2] / 0.6}] [list $light $heavy]]
        }
        set simulated [expr {([dict get $figures ${edge}_1] - [dict get $figures ${edge}_0]) / ($heavy - $light)}]
        if {abs($simulated / $table_slope - 1) > 0.10} {
            lappend misses [format "%s %.4g ns/fF in the table, %.4g ns/fF simulated" $edge $table_slope $simulated]
        }
    }
    set misses
} -result {}

# -----------------------------------------------------------------------------
# Pending rows
# -----------------------------------------------------------------------------

proc table_of {args} {
    set rows {}
    foreach {cell ratio} $args {
        lappend rows [dict create cell $cell arc {A Y} edge rise corner tt_025C_0v50 \
            ratio $ratio limit [char::drive_limit $cell]]
    }
    return [char::drive_text $rows]
}

test drive-6.1 {a cell at 1.2501 with no plan:drive row is named} -body {
    char::drive_pending_misses [char::read_drive_table [table_of dsm_xnor2_2 1.2501]] ""
} -result {{dsm_xnor2_2 misses the drive rule at 1.250 and has no plan:drive:dsm_xnor2_2 row}}

test drive-6.2 {a cell at 1.2499 with a plan:drive row is named} -body {
    char::drive_pending_misses [char::read_drive_table [table_of dsm_xnor2_2 1.2499]] \
        "plan:drive:dsm_xnor2_2       worst ratio 1.250"
} -result {{dsm_xnor2_2 meets the drive rule at 1.250 but stands as plan:drive:dsm_xnor2_2}}

test drive-6.3 {a plan:drive row must give the worst ratio} -body {
    char::drive_pending_misses [char::read_drive_table [table_of dsm_and2_2 1.4 dsm_and2_2 1.3]] \
        "plan:drive:dsm_and2_2        worst ratio 1.300"
} -result {{plan:drive:dsm_and2_2 does not give the worst ratio 1.400}}

test drive-6.4 {a plan:drive row of a cell with no ratio is named} -body {
    char::drive_pending_misses [char::read_drive_table [table_of dsm_inv_2 1.0]] \
        "plan:drive:nokit_inv        worst ratio 1.300"
} -result {{plan:drive:nokit_inv names a cell with no drive ratio}}

test drive-6.5 {a garbled ratio in the table fails} -body {
    char::read_drive_table [string map {1.000 I.000} [table_of dsm_inv_2 1.0]]
} -returnCodes error -match glob -result {*holds 'I.000', no number}

test drive-6.6 {a table without its marks fails} -body {
    char::read_drive_table [string map {".. table-end" ""} [table_of dsm_inv_2 1.0]]
} -returnCodes error -result {char: the drive table has no table-start and table-end marks}

test drive-6.7 {the committed drive table and the pending list agree} -body {
    set channel [open [file join $root doc dsm_drive.rst]]
    set rows [char::read_drive_table [read $channel]]
    close $channel
    set channel [open [file join $root signoff pending]]
    set pending [read $channel]
    close $channel
    char::drive_pending_misses $rows $pending
} -result {}

cleanupTests
