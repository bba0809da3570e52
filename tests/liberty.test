# =============================================================================
# liberty.test  Committed Liberty and Verilog against hand calculations
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
set cases [file join $root tests cases]

# -----------------------------------------------------------------------------
# Reading the committed views
# -----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc liberty {corner} {
    global root
    return [read_text [file join $root lib dsm_$corner.lib]]
}

# The text of the group that opens with the given header, braces matched.
proc group {text header} {
    set start [string first $header $text]
    if {$start < 0} {
        error "no group '$header'"
    }
    set open [string first "\{" $text $start]
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} { return [string range $text $open $index] }
            }
        }
    }
    error "group '$header' is not closed"
}

proc attribute {text name} {
    if {![regexp "\\m$name\\s*:\\s*(\[^;\]+);" $text -> value]} {
        error "no attribute $name"
    }
    return [string trim $value {" }]
}

proc index {text number} {
    set template [group $text "lu_table_template (dsm_delay)"]
    if {![regexp "index_$number \\(\"(\[^\"\]+)\"\\)" $template -> values]} {
        error "no index_$number"
    }
    return [split [string map {" " ""} $values] ,]
}

# Rows of a table group as lists of the printed entries.
proc table {text header} {
    set body [group $text $header]
    set rows {}
    foreach {-> row} [regexp -all -inline {"([^"]+)"} $body] {
        lappend rows [split [string map {" " ""} $row] ,]
    }
    return $rows
}

proc cell {corner name} {
    return [group [liberty $corner] "cell ($name)"]
}

# -----------------------------------------------------------------------------
# Verilog delays
# -----------------------------------------------------------------------------

# The datasheet states the point: the third input slew, the fan-out-of-four
# slew, and the third load, four dsm_inv_2 inputs.
test liberty-1.1 {each specify delay is the typical table entry at the stated point} -body {
    set verilog [read_text [file join $root cells dsm_inv_2 dsm_inv_2.v]]
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} $verilog -> rise fall
    set inverter [cell tt_025C_0v50 dsm_inv_2]
    list [expr {$rise eq [lindex [table $inverter "cell_rise (dsm_delay)"] 2 2]}] \
        [expr {$fall eq [lindex [table $inverter "cell_fall (dsm_delay)"] 2 2]}] \
        [expr {$rise ne $fall}]
} -result {1 1 1}

test liberty-1.2 {the stated load is four dsm_inv_2 inputs} -body {
    set text [liberty tt_025C_0v50]
    set unit [attribute [group [cell tt_025C_0v50 dsm_inv_2] "pin (A)"] capacitance]
    set middle [lindex [index $text 2] 2]
    expr {abs($middle / (4 * $unit) - 1) < 1e-4}
} -result 1

test liberty-1.3 {the stated slew is the reference slew of the header} -body {
    set text [liberty tt_025C_0v50]
    regexp {gives a slew of\s+\*?\s*([0-9.]+) ns} $text -> reference
    expr {$reference eq [lindex [index $text 1] 2]}
} -result 1

# -----------------------------------------------------------------------------
# Limits at the table edges
# -----------------------------------------------------------------------------

foreach corner {tt_025C_0v50 ss_025C_0v50} {
    test liberty-2.1-$corner "max_capacitance is the largest load at $corner" -body {
        set output [group [cell $corner dsm_inv_2] "pin (Y)"]
        expr {[attribute $output max_capacitance] eq [lindex [index [liberty $corner] 2] end]}
    } -result 1

    test liberty-2.2-$corner "max_transition is the largest input slew at $corner" -body {
        set text [liberty $corner]
        set output [group [cell $corner dsm_inv_2] "pin (Y)"]
        set edge [lindex [index $text 1] end]
        list [expr {[attribute $output max_transition] eq $edge}] \
            [expr {[attribute $text default_max_transition] eq $edge}]
    } -result {1 1}

    # A cell at its table edge must drive another inside its table.
    test liberty-2.3-$corner "no output slew at the largest load passes the largest input slew at $corner" -body {
        set text [liberty $corner]
        set inverter [cell $corner dsm_inv_2]
        set edge [lindex [index $text 1] end]
        set slowest 0.0
        foreach header {"rise_transition (dsm_delay)" "fall_transition (dsm_delay)"} {
            foreach row [table $inverter $header] {
                set slowest [expr {max($slowest, [lindex $row end])}]
            }
        }
        expr {$slowest <= $edge}
    } -result 1
}

# -----------------------------------------------------------------------------
# Leakage against device off currents
# -----------------------------------------------------------------------------

# The architecture, section 3.2, gives at tt 139 nA/um on and an on/off ratio
# of 260,000 for the nfet, 46.8 nA/um and 5,600 for the pfet. With A low the
# two 1.20 um nfets are off, with A high the two 0.42 um pfets. Per micron
# figures of 1 um devices carry over to these widths within 30 %.
proc off_power_pw {on_na ratio width_um} {
    return [expr {$on_na * 1e-9 / $ratio * $width_um * 0.5 * 1e12}]
}

proc leakage {corner when {name dsm_inv_2}} {
    set body [cell $corner $name]
    foreach block [regexp -all -inline {leakage_power \(\) \{[^\}]*\}} $body] {
        if {[attribute $block when] eq $when} { return [attribute $block value] }
    }
    error "no leakage when $when"
}

test liberty-3.1 {leakage with A low against the nfet off current} -body {
    set ratio [expr {[leakage tt_025C_0v50 !A] / [off_power_pw 139 260000 2.40]}]
    expr {abs($ratio - 1) < 0.3}
} -result 1

test liberty-3.2 {leakage with A high against the pfet off current} -body {
    set ratio [expr {[leakage tt_025C_0v50 A] / [off_power_pw 46.8 5600 0.84]}]
    expr {abs($ratio - 1) < 0.3}
} -result 1

# At ss the same section gives 34.0 nA/um and 290,000 for the nfet, 17.0 nA/um
# and 15,100 for the pfet.
test liberty-3.3 {leakage with A low against the nfet off current at ss} -body {
    set ratio [expr {[leakage ss_025C_0v50 !A] / [off_power_pw 34.0 290000 2.40]}]
    expr {abs($ratio - 1) < 0.3}
} -result 1

test liberty-3.4 {leakage with A high against the pfet off current at ss} -body {
    set ratio [expr {[leakage ss_025C_0v50 A] / [off_power_pw 17.0 15100 0.84]}]
    expr {abs($ratio - 1) < 0.3}
} -result 1

# -----------------------------------------------------------------------------
# Input capacitance against gate area
# -----------------------------------------------------------------------------

# Gate area times the oxide capacitance of the models' toxe: 4.148 nm for the
# lvt nfet and 4.23 nm for the pfet. The measured figure adds the wiring on A
# and loses some depletion, within 30 %.
test liberty-4.1 {input capacitance of A against gate area times Cox} -body {
    set epsilon [expr {3.9 * 8.854e-12}]
    set nfet [expr {2 * 1.20 * 0.15 * $epsilon / 4.148e-9 * 1e3}]
    set pfet [expr {2 * 0.42 * 0.15 * $epsilon / 4.23e-9 * 1e3}]
    set measured [attribute [group [cell tt_025C_0v50 dsm_inv_2] "pin (A)"] capacitance]
    expr {abs($measured / ($nfet + $pfet) - 1) < 0.3}
} -result 1

# -----------------------------------------------------------------------------
# Energy against a second simulation
# -----------------------------------------------------------------------------

proc energy_run {} {
    global root cases env
    set text     [liberty tt_025C_0v50]
    set inverter [cell tt_025C_0v50 dsm_inv_2]
    set slew     [expr {[lindex [index $text 1] 2] * 1e-9}]
    set load     [expr {[lindex [index $text 2] 2] * 1e-15}]
    set delay    [expr {max([lindex [table $inverter "cell_rise (dsm_delay)"] 2 2],
                            [lindex [table $inverter "cell_fall (dsm_delay)"] 2 2]) * 1e-9}]
    set ramp     [expr {$slew / 0.6}]
    set half     [expr {20 * $delay}]
    set start    [expr {$half / 20}]
    set middle   [expr {$start + $ramp + $half}]
    set end      [expr {$middle + $ramp + $half}]
    set fields [list @VDD@ 0.5 @LOAD@ $load @RAMP@ $ramp @HALF@ $half @START@ $start \
        @PERIOD@ [expr {4 * $half}] @STEP@ [expr {$ramp / 100}] @MIDDLE@ $middle @END@ $end]
    set body [lrange [split [string map $fields [read_text [file join $cases inv2_energy.sp]]] \n] 1 end]
    set lines [list "* dsm_inv_2 energy, second simulation" \
        ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt" \
        ".include \"[file join $root build extracted dsm_inv_2.spice]\"" ".temp 25"]
    set path [ngspice::prepare_run [file join $root build tests liberty energy] run.sp \
        "[join [concat $lines $body] \n]\n"]
    set output [dict get [ngspice::run_decks [list $path] 1] $path]
    set figures [ngspice::figures $output {high_leak low_leak first_supply second_supply}]
    set vdd 0.5
    dict with figures {
        set fall_fj [expr {($first_supply - $high_leak * $middle) * $vdd * 1e15}]
        set rise_fj [expr {(($second_supply - $low_leak * ($end - $middle)) * $vdd - $load * $vdd * $vdd) * 1e15}]
    }
    return [list $rise_fj $fall_fj]
}

test liberty-5.1 {rise and fall energy at the stated point agree with one integrated cycle} -body {
    lassign [energy_run] rise fall
    set inverter [cell tt_025C_0v50 dsm_inv_2]
    set table_rise [lindex [table $inverter "rise_power (dsm_energy)"] 2 2]
    set table_fall [lindex [table $inverter "fall_power (dsm_energy)"] 2 2]
    list [expr {abs($rise - $table_rise) <= 0.1 * abs($table_rise)}] \
        [expr {abs($fall - $table_fall) <= 0.1 * abs($table_fall)}]
} -result {1 1}

# -----------------------------------------------------------------------------
# Datasheet table
# -----------------------------------------------------------------------------

# Each group of a kind in a text, braces matched, in order.
proc groups {text header} {
    set found {}
    set start 0
    while {[set at [string first $header $text $start]] >= 0} {
        lappend found [group [string range $text $at end] $header]
        set start [expr {$at + [string length $header]}]
    }
    return $found
}

# The group of a kind whose related pin is the given one
proc related {text header pin} {
    foreach block [groups $text $header] {
        if {[attribute $block related_pin] eq $pin} { return $block }
    }
    error "no $header group related to $pin"
}

# Output pin groups of a cell, in order
proc output_groups {body} {
    set found {}
    foreach {-> pin} [regexp -all -inline {\mpin \((\w+)\)} $body] {
        set block [group $body "pin ($pin)"]
        if {[attribute $block direction] eq "output"} {
            lappend found $block
        }
    }
    return $found
}

proc liberty_figure {corner name figure} {
    set text   [liberty $corner]
    set body   [cell $corner $name]
    set output [lindex [output_groups $body] 0]
    if {[regexp {^(.* from \w+) to (\w+)$} $figure -> figure pin]} {
        set output [group $body "pin ($pin)"]
    }
    switch -regexp -matchvar match -- $figure {
        {^Capacitance of (\w+)$} {
            return [attribute [group $body "pin ([lindex $match 1])"] capacitance]
        }
        {^Leakage when (\S+)$} {
            return [leakage $corner [lindex $match 1] $name]
        }
        {^Input slew of the point$} {
            return [lindex [index $text 1] 2]
        }
        {^(Rise|Fall) (delay|slew) from (\w+)$} {
            lassign $match -> edge kind pin
            set header [dict get {delay,Rise cell_rise delay,Fall cell_fall
                slew,Rise rise_transition slew,Fall fall_transition} $kind,$edge]
            set block [related $output "timing ()" $pin]
            return [lindex [table $block "$header (dsm_delay)"] 2 2]
        }
        {^(Rise|Fall) energy from (\w+)$} {
            lassign $match -> edge pin
            set block [related $output "internal_power ()" $pin]
            return [lindex [table $block "[string tolower $edge]_power (dsm_energy)"] 2 2]
        }
        {^max_(capacitance|transition)$} {
            return [attribute $output $figure]
        }
    }
    error "no figure '$figure'"
}

# Every row of each cell's figures table, generated by the characteriser,
# read again from the Liberty by the readers of this suite.
proc figures_against_liberty {name} {
    global root
    set text [read_text [file join $root cells $name ${name}_figures.rst]]
    if {![regexp {\.\. table-start(.*)\.\. table-end} $text -> table]} {
        error "figures table of $name has no marks"
    }
    set differing {}
    set count 0
    foreach line [split $table \n] {
        if {![regexp {^(\S.*?\S)\s{2,}(fF|pW|ns|fJ)\s+(\S+)\s+(\S+)\s*$} $line -> figure unit tt ss]} { continue }
        incr count
        foreach corner {tt_025C_0v50 ss_025C_0v50} value [list $tt $ss] {
            if {$value ne [liberty_figure $corner $name $figure]} {
                lappend differing "$figure at $corner"
            }
        }
    }
    return [list $count $differing]
}

test liberty-6.1 {the inverter figures table gives the committed Liberty figures} -body {
    figures_against_liberty dsm_inv_2
} -result {12 {}}

test liberty-6.2 {the XNOR figures table gives the committed Liberty figures} -body {
    figures_against_liberty dsm_xnor2_2
} -result {21 {}}

test liberty-6.3 {the AND figures table gives the committed Liberty figures} -body {
    figures_against_liberty dsm_and2_2
} -result {21 {}}

test liberty-6.6 {the buffer figures table gives the committed Liberty figures} -body {
    figures_against_liberty dsm_buf_4
} -result {12 {}}

test liberty-6.7 {the XOR figures table gives the committed Liberty figures} -body {
    figures_against_liberty dsm_xor2_2
} -result {21 {}}

test liberty-6.8 {the adder figures table gives the committed Liberty figures, both outputs} -body {
    figures_against_liberty dsm_fa_2
} -result {50 {}}

test liberty-6.4 {a figure the reader does not know fails} -body {
    liberty_figure tt_025C_0v50 dsm_inv_2 "Rise delay to A"
} -returnCodes error -result {no figure 'Rise delay to A'}

test liberty-6.5 {a timing group of a pin the cell lacks fails} -body {
    liberty_figure tt_025C_0v50 dsm_inv_2 "Rise delay from B"
} -returnCodes error -result {no timing () group related to B}

cleanupTests
