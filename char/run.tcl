# =============================================================================
# run.tcl  Parallel runs, window growth and the characterisation stages
# =============================================================================

namespace eval char {
    variable leakage [dict create]
    variable slopes  [dict create]
}

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

proc char::corners {path} {
    if {[catch {limits::blocks $path corner} blocks]} {
        error "char: $blocks"
    }
    set corners {}
    foreach block $blocks {
        foreach key {name process vdd temp} {
            if {![dict exists $block $key]} {
                error "char: a corner in $path has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $block $key]]} {
                error "char: corner [dict get $block name] has $key '[dict get $block $key]'"
            }
        }
        lappend corners [dict filter $block key name process vdd temp]
    }
    if {![llength $corners]} {
        error "char: $path names no corner"
    }
    return $corners
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

proc char::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "char: nproc gave '$count'"
    }
    return $count
}

# Decks of all jobs, one core each
proc char::run_jobs {jobs} {
    set paths {}
    set labels [dict create]
    foreach job $jobs {
        set path [ngspice::prepare_run [dict get $job folder] run.sp "[join [dict get $job lines] \n]\n"]
        lappend paths $path
        dict set labels $path [dict get $job label]
    }
    if {[catch {ngspice::run_decks $paths [cores]} outputs]} {
        set message {}
        foreach line [split $outputs \n] {
            foreach {path label} $labels {
                if {[string first "$path:" $line] == 0} {
                    set line "$label: [string range $line [string length "$path: "] end]"
                }
            }
            lappend message "char: $line"
        }
        error [join $message \n]
    }
    set results [dict create]
    foreach job $jobs path $paths {
        dict set results [dict get $job label] [dict get $outputs $path]
    }
    return $results
}

# Output of one job
proc char::parse {label command output} {
    if {[string trim $output] eq ""} {
        error "char: $label: ngspice printed nothing"
    }
    if {[catch {{*}$command $output} result]} {
        error "char: $label: $result"
    }
    return $result
}

# -----------------------------------------------------------------------------
# Window growth
# -----------------------------------------------------------------------------

# run_round gives, for each job label, each point's figures or "unsettled".
# Only unsettled points run again, in a window grown by the fixed factor.
proc char::settle {jobs run_round} {
    variable window_growth
    variable window_rounds
    set results [dict create]
    set pending [dict create]
    foreach job $jobs {
        dict set pending [dict get $job label] [dict get $job points]
        dict set results [dict get $job label] [dict create]
    }
    for {set round 0} {$round <= $window_rounds} {incr round} {
        set active {}
        foreach job $jobs {
            set points [dict get $pending [dict get $job label]]
            if {[llength $points] || $round == 0} {
                dict set job points $points
                lappend active $job
            }
        }
        if {![llength $active]} { break }
        set outcome [{*}$run_round $active $round]
        foreach job $active {
            set label [dict get $job label]
            set left {}
            foreach point [dict get $job points] {
                set key [dict get $point key]
                if {![dict exists $outcome $label $key]} {
                    error "char: $label: no result for point $key"
                }
                set figures [dict get $outcome $label $key]
                if {$figures eq "unsettled"} {
                    dict set point window [expr {[dict get $point window] * $window_growth}]
                    lappend left $point
                } else {
                    dict set results $label $key $figures
                }
            }
            dict set pending $label $left
        }
    }
    set problems {}
    dict for {label points} $pending {
        foreach point $points {
            set window [expr {[dict get $point window] / $window_growth}]
            lappend problems "char: $label: no settled edge at [dict get $point where] after\
                $window_rounds growths of $window_growth times (last window [format %.4g $window] s)"
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $results
}

# One round of ngspice runs
proc char::run_round {base jobs round} {
    variable leakage
    set runs {}
    foreach job $jobs {
        lappend runs [dict create label [dict get $job label] \
            folder [file join $base [dict get $job folder] round_$round] \
            lines [{*}[dict get $job make] [dict get $job points]]]
    }
    set outputs [run_jobs $runs]
    set outcome [dict create]
    foreach job $jobs {
        set label  [dict get $job label]
        set output [dict get $outputs $label]
        set keys   [lmap point [dict get $job points] {dict get $point key}]
        dict set outcome $label [parse $label [list char::point_figures $keys [dict get $job names]] $output]
        if {$round == 0} {
            dict set leakage $label [parse $label char::leakage_figures $output]
        }
    }
    return $outcome
}

# -----------------------------------------------------------------------------
# Stage 1: reference chain
# -----------------------------------------------------------------------------

# Reference slew and delay in s
proc char::reference_stage {base corners} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create label "reference chain at [dict get $corner name]" \
            folder [file join $base reference [dict get $corner name]] \
            lines [chain_deck $corner]]
    }
    set outputs [run_jobs $jobs]
    set references [dict create]
    foreach corner $corners job $jobs {
        set label [dict get $job label]
        set figures [parse $label char::chain_figures [dict get $outputs $label]]
        dict set figures slew  [expr {([dict get $figures slew_rise] + [dict get $figures slew_fall]) / 2.0}]
        dict set figures delay [expr {([dict get $figures delay_rise] + [dict get $figures delay_fall]) / 2.0}]
        dict set references [dict get $corner name] $figures
    }
    return $references
}

# -----------------------------------------------------------------------------
# Stage 2: pin capacitance and leakage
# -----------------------------------------------------------------------------

proc char::pin_window {reference} {
    variable window_delays
    set ramp [ramp_time [dict get $reference slew]]
    return [expr {$ramp + 2 * $window_delays * [dict get $reference delay]}]
}

# Pin capacitance in fF, leakage in pW
proc char::pin_stage {base cells corners references} {
    variable leakage
    set leakage [dict create]
    set jobs {}
    foreach cell $cells {
        if {![llength [cell_inputs $cell]] && ![llength [cell_outputs $cell]]} { continue }
        foreach corner $corners {
            set reference [dict get $references [dict get $corner name]]
            set points {}
            set key 0
            foreach pin [cell_inputs $cell] {
                set others [lsearch -all -inline -not -exact [cell_inputs $cell] $pin]
                foreach side [states $others] {
                    foreach edge {rise fall} {
                        lappend points [dict create key $key pin $pin side $side edge $edge \
                            slew [dict get $reference slew] window [pin_window $reference] \
                            where "$pin $edge[expr {[dict size $side] ? " with [condition $side]" : ""}]"]
                        incr key
                    }
                }
            }
            lappend jobs [dict create label "$cell pins at [dict get $corner name]" \
                folder [file join pins [dict get $corner name] $cell] points $points names charge \
                make [list char::pin_deck $cell $corner] cell $cell corner $corner]
        }
    }
    set results [settle $jobs [list char::run_round $base]]

    set figures [dict create]
    foreach job $jobs {
        set label  [dict get $job label]
        set cell   [dict get $job cell]
        set corner [dict get $job corner]
        set vdd    [dict get $corner vdd]
        set capacitance [dict create]
        foreach point [dict get $job points] {
            set charge [dict get $results $label [dict get $point key] charge]
            set farads [expr {abs($charge) / $vdd * 1e15}]
            set pin    [dict get $point pin]
            set edge   [dict get $point edge]
            if {![dict exists $capacitance $pin $edge] || $farads > [dict get $capacitance $pin $edge]} {
                dict set capacitance $pin $edge $farads
            }
        }
        dict for {pin edges} $capacitance {
            dict set capacitance $pin mean [expr {([dict get $edges rise] + [dict get $edges fall]) / 2.0}]
        }
        set powers [dict create]
        foreach state [states [cell_inputs $cell]] {
            set current [dict get $leakage $label [state_label $state]]
            dict set powers [condition $state] [expr {$current * $vdd * 1e12}]
        }
        dict set figures $cell,[dict get $corner name] [dict create capacitance $capacitance leakage $powers]
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Stage 3: reference inverter at the top load
# -----------------------------------------------------------------------------

# Output slews in s of the reference inverter at the reference slew and the top
# load, corner to edge to slew
proc char::top_stage {base corners references loads} {
    variable unit_cell
    variable unit_pin
    set output [lindex [cell_outputs $unit_cell] 0]
    set load   [lindex $loads end]
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set reference [dict get $references $name]
        set slew [dict get $reference slew]
        set points {}
        set key 0
        foreach case [arc_cases $unit_cell $unit_pin $output] {
            lappend points [dict create key $key case $case slew $slew load $load \
                window [arc_window $reference $slew $load [lindex $loads 2]] \
                where "slew [format %.4g [expr {$slew * 1e9}]] ns, load [format %.4g $load] fF,\
                    $unit_pin [dict get $case input]"]
            incr key
        }
        lappend jobs [dict create label "reference top load at $name" \
            folder [file join top $name] points $points names {delay slew cross supply} \
            make [list char::arc_deck $unit_cell $unit_pin $output $corner $load] corner $corner]
    }
    set results [settle $jobs [list char::run_round $base]]

    set slews [dict create]
    foreach job $jobs {
        set label [dict get $job label]
        foreach point [dict get $job points] {
            dict set slews [dict get $job corner name] [dict get $point case output] \
                [dict get $results $label [dict get $point key] slew]
        }
    }
    return $slews
}

# -----------------------------------------------------------------------------
# Stage 4: arcs over the grid
# -----------------------------------------------------------------------------

proc char::arc_window {reference slew load middle_load} {
    variable window_delays
    return [expr {[ramp_time $slew] + $window_delays * [dict get $reference delay] * (1.0 + $load / $middle_load)}]
}

proc char::arcs_of {cell} {
    set arcs {}
    foreach output [cell_outputs $cell] {
        foreach pin [cell_inputs $cell] {
            if {[llength [arc_cases $cell $pin $output]]} {
                lappend arcs [list $pin $output]
            }
        }
    }
    return $arcs
}

# Internal energy in fJ
proc char::internal_energy {cell pin corner case figures window leak_first leak_last loads} {
    set vdd [dict get $corner vdd]
    set supplied [expr {-[dict get $figures supply] * $vdd}]
    set cross [dict get $figures cross]
    set leaked [expr {$vdd * ($leak_first * $cross + $leak_last * ($window - $cross))}]
    set first [dict merge [dict get $case side] [list $pin [expr {[dict get $case input] eq "fall"}]]]
    set last  [dict merge [dict get $case side] [list $pin [expr {[dict get $case input] eq "rise"}]]]
    set charged 0.0
    foreach output [cell_outputs $cell] {
        set function [cell_function $cell $output]
        if {![evaluate $function $first] && [evaluate $function $last]} {
            set charged [expr {$charged + [dict get $loads $output] * 1e-15 * $vdd * $vdd}]
        }
    }
    return [expr {($supplied - $leaked - $charged) * 1e15}]
}

# Tables of the slowest case at each point
proc char::arc_stage {base cells corners references slews loads} {
    variable leakage
    set middle_load [lindex $loads 2]
    set jobs {}
    foreach cell $cells {
        foreach arc [arcs_of $cell] {
            lassign $arc pin output
            foreach corner $corners {
                set name [dict get $corner name]
                set reference [dict get $references $name]
                set points {}
                set key 0
                foreach case [arc_cases $cell $pin $output] {
                    set side [expr {[dict size [dict get $case side]] ? ", [condition [dict get $case side]]" : ""}]
                    set i 0
                    foreach slew [dict get $slews $name] {
                        set j 0
                        foreach load $loads {
                            lappend points [dict create key $key case $case slew $slew load $load i $i j $j \
                                window [arc_window $reference $slew $load $middle_load] \
                                where "slew [format %.4g [expr {$slew * 1e9}]] ns (index $i), load\
                                    [format %.4g $load] fF (index $j), $pin [dict get $case input]$side"]
                            incr key
                            incr j
                        }
                        incr i
                    }
                }
                lappend jobs [dict create label "$cell $pin to $output at $name" \
                    folder [file join arcs $name $cell ${pin}_$output] points $points \
                    names {delay slew cross supply} cell $cell arc $arc corner $corner \
                    make [list char::arc_deck $cell $pin $output $corner $middle_load]]
            }
        }
    }
    set results [settle $jobs [list char::run_round $base]]

    variable slopes
    set tables [dict create]
    foreach job $jobs {
        set label  [dict get $job label]
        set cell   [dict get $job cell]
        set corner [dict get $job corner]
        lassign [dict get $job arc] pin output
        set fixed [dict create]
        foreach other [cell_outputs $cell] { dict set fixed $other $middle_load }
        set middle_slew [expr {[llength [dict get $slews [dict get $corner name]]] / 2}]
        set chosen [dict create]
        set drive  {}
        foreach point [dict get $job points] {
            set case    [dict get $point case]
            set figures [dict get $results $label [dict get $point key]]
            set first [state_label [dict merge [dict get $case side] [list $pin [expr {[dict get $case input] eq "fall"}]]]]
            set last  [state_label [dict merge [dict get $case side] [list $pin [expr {[dict get $case input] eq "rise"}]]]]
            set energy [internal_energy $cell $pin $corner $case $figures [dict get $point window] \
                [dict get $leakage $label $first] [dict get $leakage $label $last] \
                [dict replace $fixed $output [dict get $point load]]]
            set entry [dict create delay [expr {[dict get $figures delay] * 1e9}] \
                slew [expr {[dict get $figures slew] * 1e9}] energy $energy \
                case "[dict get $case input] [condition [dict get $case side]]"]
            dict lappend chosen [list [dict get $case output] [dict get $point i] [dict get $point j]] $entry
            if {[dict get $point i] == $middle_slew} {
                lappend drive [list [dict get $case output] [dict get $entry case] \
                    [dict get $point load] [dict get $entry delay]]
            }
        }
        dict set slopes $cell [dict get $corner name] [list $pin $output] [drive_slopes $label $drive]
        set table [dict create]
        dict for {place entries} $chosen {
            set pairs {}
            set index 0
            foreach entry $entries {
                lappend pairs [list $index [dict get $entry delay]]
                incr index
            }
            dict set table $place [lindex $entries [slowest $pairs]]
        }
        dict set tables $cell,[dict get $corner name] [list $pin $output] $table
    }
    return $tables
}

# Slowest output slew at the top corner of the grid
proc char::slowest_edge_slew {tables corner_name} {
    set worst 0.0
    dict for {place arcs} $tables {
        if {[lindex [split $place ,] 1] ne $corner_name} { continue }
        dict for {arc table} $arcs {
            foreach edge {rise fall} {
                if {[dict exists $table [list $edge 4 4]]} {
                    set worst [expr {max($worst, [dict get $table [list $edge 4 4] slew])}]
                }
            }
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Rounds of arcs
# -----------------------------------------------------------------------------

# run_arcs gives the tables of the corners it is given, under their slew
# indexes. A corner whose slowest output slew at the top load is above its
# largest input slew runs again with the top raised. Gives the tables, the
# slew indexes and the number of rounds.
proc char::arc_rounds {corners references slews run_arcs} {
    variable slew_growth
    variable slew_rounds
    set tables [dict create]
    set todo $corners
    for {set round 0} {[llength $todo]} {incr round} {
        if {$round >= $slew_rounds} {
            error "char: the largest input slew is still below the slowest output slew at\
                [join [lmap corner $todo {dict get $corner name}] {, }] after $slew_rounds rounds"
        }
        set tables [dict merge $tables [{*}$run_arcs $round $todo $slews]]
        set next {}
        foreach corner $todo {
            set name  [dict get $corner name]
            set worst [slowest_edge_slew $tables $name]
            set top   [expr {[lindex [dict get $slews $name] end] * 1e9}]
            puts [format "char: %s round %d, largest input slew %.4g ns, slowest output slew there %.4g ns" \
                $name $round $top $worst]
            if {[slew_short $top $worst]} {
                set reference [dict get $references $name slew]
                dict set slews $name [slew_index $reference [expr {$slew_growth * $worst * 1e-9}]]
                lappend next $corner
            }
        }
        set todo $next
    }
    return [list $tables $slews $round]
}
