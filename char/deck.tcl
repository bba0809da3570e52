# =============================================================================
# deck.tcl  ngspice decks of the characteriser and their output
# =============================================================================

# -----------------------------------------------------------------------------
# Common parts
# -----------------------------------------------------------------------------

proc char::model_library {} {
    if {[catch {ngspice::model_library} path]} {
        error "char: $path"
    }
    return $path
}

proc char::netlist_path {cell} {
    variable root
    return [file join $root build extracted $cell.spice]
}

# Extracted port order
proc char::subckt_ports {cell} {
    set path [netlist_path $cell]
    if {![file readable $path]} {
        error "char: no extracted netlist $path; run make extract"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "char: $path holds no subcircuit $cell"
    }
    return [string trim $ports]
}

proc char::header {title corner cells} {
    set lines [list "* $title"]
    lappend lines ".lib \"[model_library]\" [dict get $corner process]"
    foreach cell [lsort -unique $cells] {
        lappend lines ".include \"[netlist_path $cell]\""
    }
    lappend lines \
        ".temp   [dict get $corner temp]" \
        ".option gmin=$::char::gmin" \
        "" \
        "Vpwr  vpwr  0  [dict get $corner vdd]"
    return $lines
}

proc char::input_node {pin}  { return "pin_[string tolower $pin]" }
proc char::output_node {pin} { return "out_[string tolower $pin]" }
proc char::source_name {pin} { return "vpin_[string tolower $pin]" }

# Cell under test
proc char::dut_line {cell} {
    set nodes {}
    foreach port [subckt_ports $cell] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes 0 }
            default {
                if {$port in [cell_inputs $cell]} {
                    lappend nodes [input_node $port]
                } elseif {$port in [cell_outputs $cell]} {
                    lappend nodes [output_node $port]
                } else {
                    error "char: port $port of $cell is neither an input nor an output"
                }
            }
        }
    }
    return "Xdut  [join $nodes {  }]  $cell"
}

proc char::seconds {value} {
    return [format %.6g $value]
}

# Straight ramp between two levels
proc char::pulse {first last start ramp stop} {
    return "\[ $first $last [seconds $start] [seconds $ramp] [seconds $ramp] [seconds [expr {2 * $stop}]] [seconds [expr {4 * $stop}]] \]"
}

proc char::ramp_time {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

# Operating point of one state
proc char::state_lines {cell corner state label} {
    set vdd [dict get $corner vdd]
    set lines {}
    dict for {pin level} $state {
        set volts [expr {$level ? $vdd : 0}]
        lappend lines "alter @[source_name $pin]\[pulse\] = [pulse $volts $volts 0 1 1]"
    }
    lappend lines "op" "let leak_$label = -i(vpwr)" "print leak_$label"
    foreach output [cell_outputs $cell] {
        set name level_[string tolower $output]_$label
        lappend lines "let $name = v([output_node $output])" "set $name = \"\$&$name\""
    }
    return $lines
}

# Levels in the order of the pin names, however the state was built
proc char::state_label {state} {
    return s[join [lmap pin [lsort [dict keys $state]] {dict get $state $pin}] ""]
}

# Settle test on every output
proc char::settle_lines {cell corner key final} {
    variable settle_share
    set tolerance [expr {$settle_share * [dict get $corner vdd]}]
    set tests {}
    foreach output [cell_outputs $cell] {
        set node [output_node $output]
        lappend tests "(abs(v($node)\[length(v($node))-1\] - \$level_[string tolower $output]_$final) <= $tolerance)"
    }
    if {![llength $tests]} {
        set tests 1
    }
    return [list "let settled_$key = [join $tests { & }]"]
}

proc char::transient_line {window} {
    variable steps
    set step [seconds [expr {$window / $steps}]]
    return "tran $step [seconds $window] 0 $step"
}

# -----------------------------------------------------------------------------
# Reference chain
# -----------------------------------------------------------------------------

# A chain of dsm_inv_2 stages, each loaded by the next stage and three more
# dsm_inv_2 inputs. Stages four and five give the fan-out-of-four slews and
# delays of the corner. The chain has no measured delay to scale from, so a
# first run with free steps finds two stage delays roughly, and the second
# run steps at a 200th of that. Both stop once the last stage has settled;
# the 1 s end is a ceiling that the run must not reach. The 1 ps edge at the
# head has no effect four stages later.
proc char::chain_deck {corner} {
    variable unit_cell
    variable fanout
    set vdd   [dict get $corner vdd]
    set lines [header "reference chain at [dict get $corner name]" $corner [list $unit_cell]]
    lappend lines "Vhead n0    0  PULSE(0 $vdd 0 1p 1p 10 20)"
    for {set stage 1} {$stage <= 6} {incr stage} {
        set previous [expr {$stage - 1}]
        lappend lines "X$stage    n$previous  n$stage  vpwr 0 vpwr 0 $unit_cell"
        for {set load 1} {$load < $fanout} {incr load} {
            lappend lines "X${stage}_$load  n$stage  d${stage}_$load  vpwr 0 vpwr 0 $unit_cell"
        }
    }
    set low  [expr {$::char::slew_low * $vdd}]
    set high [expr {$::char::slew_high * $vdd}]
    set half [expr {$vdd / 2.0}]
    set done [expr {(1 - $::char::settle_share) * $vdd}]
    lappend lines "" ".control" \
        "stop when v(n6) > $done" \
        "tran 1p 1 0 1" \
        "meas tran m_rough trig v(n3) val=$half fall=1 targ v(n5) val=$half fall=1" \
        "let step = m_rough / 200" \
        "tran \$&step 1 0 \$&step" \
        "let finish = time\[length(time)-1\]" \
        "print finish" \
        "meas tran m_slew_rise trig v(n4) val=$low rise=1 targ v(n4) val=$high rise=1" \
        "meas tran m_slew_fall trig v(n5) val=$high fall=1 targ v(n5) val=$low fall=1" \
        "meas tran m_delay_rise trig v(n3) val=$half fall=1 targ v(n4) val=$half rise=1" \
        "meas tran m_delay_fall trig v(n4) val=$half rise=1 targ v(n5) val=$half fall=1"
    foreach name {slew_rise slew_fall delay_rise delay_fall} {
        lappend lines "let $name = m_$name" "print $name"
    }
    lappend lines ".endc" ".end"
    return $lines
}

proc char::chain_figures {output} {
    set names {finish slew_rise slew_fall delay_rise delay_fall}
    set figures [single_figures $output $names]
    if {[dict get $figures finish] >= 1.0} {
        error "the last stage did not settle before the 1 s ceiling"
    }
    dict for {name value} $figures {
        if {$value <= 0} {
            error "$name is $value"
        }
    }
    return $figures
}

# Figures printed once each
proc char::single_figures {output names} {
    set figures [ngspice::figures $output $names]
    dict for {name values} $figures {
        if {[llength $values] != 1} {
            error "$name printed [llength $values] times"
        }
        dict set figures $name [lindex $values 0]
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Pin deck: leakage of every state, pin capacitance
# -----------------------------------------------------------------------------

# The load inverters have a supply of their own, so that the leakage read on
# VPWR is the cell's alone.
proc char::pin_deck {cell corner points} {
    variable unit_cell
    variable fanout
    set vdd    [dict get $corner vdd]
    set inputs [cell_inputs $cell]
    set lines  [header "$cell pins and leakage at [dict get $corner name]" $corner [list $cell $unit_cell]]
    lappend lines "Vload vload 0  $vdd"
    foreach pin $inputs {
        lappend lines "[source_name $pin]  [input_node $pin]  0  PULSE(0 0 0 1 1 1 2)"
    }
    lappend lines [dut_line $cell]
    foreach output [cell_outputs $cell] {
        for {set load 1} {$load <= $fanout} {incr load} {
            lappend lines "Xload_[string tolower $output]_$load  [output_node $output]  load_[string tolower $output]_$load  vload 0 vload 0 $unit_cell"
        }
    }
    lappend lines "" ".control"
    foreach state [states $inputs] {
        lappend lines "* state [condition $state]" {*}[state_lines $cell $corner $state [state_label $state]]
    }
    foreach point $points {
        dict with point {
            set first [expr {$edge eq "rise" ? 0 : $vdd}]
            set last  [expr {$edge eq "rise" ? $vdd : 0}]
            set final [dict merge $side [list $pin [expr {$edge eq "rise"}]]]
            lappend lines "" "* point $key: $pin $edge, [condition $side]"
            foreach {other level} $side {
                set volts [expr {$level ? $vdd : 0}]
                lappend lines "alter @[source_name $other]\[pulse\] = [pulse $volts $volts 0 1 1]"
            }
            set lead [expr {$window / 100.0}]
            lappend lines "alter @[source_name $pin]\[pulse\] = [pulse $first $last $lead [ramp_time $slew] $window]" \
                [transient_line $window] \
                {*}[settle_lines $cell $corner $key [state_label $final]] \
                "if settled_$key" \
                "  meas tran m_charge_$key integ i([source_name $pin]) from=0 to=[seconds $window]" \
                "  let charge_$key = -m_charge_$key" \
                "  print charge_$key" \
                "end" \
                "print settled_$key"
        }
    }
    lappend lines ".endc" ".end"
    return $lines
}

# -----------------------------------------------------------------------------
# Arc deck: delay, slew and energy of one arc over the grid
# -----------------------------------------------------------------------------

proc char::arc_deck {cell pin output corner fixed_load points} {
    set vdd    [dict get $corner vdd]
    set inputs [cell_inputs $cell]
    set lines  [header "$cell $pin to $output at [dict get $corner name]" $corner [list $cell]]
    foreach input $inputs {
        lappend lines "[source_name $input]  [input_node $input]  0  PULSE(0 0 0 1 1 1 2)"
    }
    lappend lines [dut_line $cell]
    foreach other [cell_outputs $cell] {
        lappend lines "Cload_[string tolower $other]  [output_node $other]  0  [seconds [expr {$fixed_load * 1e-15}]]"
    }
    lappend lines "" ".control"

    # start and end states
    set labels {}
    foreach point $points {
        set case [dict get $point case]
        foreach level {0 1} {
            set state [dict merge [dict get $case side] [list $pin $level]]
            set label [state_label $state]
            if {$label in $labels} { continue }
            lappend labels $label
            lappend lines "* state [condition $state]" {*}[state_lines $cell $corner $state $label]
        }
    }

    set half [expr {$vdd / 2.0}]
    set low  [expr {$::char::slew_low * $vdd}]
    set high [expr {$::char::slew_high * $vdd}]
    set node [output_node $output]
    foreach point $points {
        dict with point {
            set in_edge  [dict get $case input]
            set out_edge [dict get $case output]
            set first [expr {$in_edge eq "rise" ? 0 : $vdd}]
            set last  [expr {$in_edge eq "rise" ? $vdd : 0}]
            set final [dict merge [dict get $case side] [list $pin [expr {$in_edge eq "rise"}]]]
            if {$out_edge eq "rise"} {
                set slew_measure "trig v($node) val=$low rise=1 targ v($node) val=$high rise=1"
            } else {
                set slew_measure "trig v($node) val=$high fall=1 targ v($node) val=$low fall=1"
            }
            lappend lines "" "* point $key: $pin $in_edge, $output $out_edge, [condition [dict get $case side]]"
            foreach {other level} [dict get $case side] {
                set volts [expr {$level ? $vdd : 0}]
                lappend lines "alter @[source_name $other]\[pulse\] = [pulse $volts $volts 0 1 1]"
            }
            set lead [expr {$window / 100.0}]
            lappend lines "alter @[source_name $pin]\[pulse\] = [pulse $first $last $lead [ramp_time $slew] $window]" \
                "alter cload_[string tolower $output] = [seconds [expr {$load * 1e-15}]]" \
                [transient_line $window] \
                {*}[settle_lines $cell $corner $key [state_label $final]] \
                "if settled_$key" \
                "  meas tran m_delay_$key trig v([input_node $pin]) val=$half $in_edge=1 targ v($node) val=$half $out_edge=1" \
                "  meas tran m_slew_$key $slew_measure" \
                "  meas tran m_cross_$key when v($node)=$half $out_edge=1" \
                "  meas tran m_supply_$key integ i(vpwr) from=0 to=[seconds $window]"
            foreach name {delay slew cross supply} {
                lappend lines "  let ${name}_$key = m_${name}_$key" "  print ${name}_$key"
            }
            lappend lines "end" "print settled_$key"
        }
    }
    lappend lines ".endc" ".end"
    return $lines
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

# Figures of each point
proc char::point_figures {keys names output} {
    set flags [ngspice::figures $output [lmap key $keys {string cat settled_$key}]]
    set results [dict create]
    foreach key $keys {
        set values [dict get $flags settled_$key]
        set flag [lindex $values 0]
        if {[llength $values] != 1 || ($flag != 0 && $flag != 1)} {
            error "settled_$key printed '$values'"
        }
        if {$flag == 0} {
            dict set results $key unsettled
            continue
        }
        set figures [single_figures $output [lmap name $names {string cat ${name}_$key}]]
        dict set results $key [dict create {*}[concat {*}[lmap name $names {
            list $name [dict get $figures ${name}_$key]
        }]]]
    }
    return $results
}

proc char::leakage_figures {output} {
    set leakage [dict create]
    foreach {-> label} [regexp -all -inline -line {^\s*leak_(s[01]*)\s*=} $output] {
        dict set leakage $label [dict get [single_figures $output [list leak_$label]] leak_$label]
    }
    return $leakage
}
