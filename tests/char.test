# =============================================================================
# char.test  Characteriser of the dsm cells, without the models
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]
set cases [file join $root tests cases]
set runs  [file join $root build tests char]

set arc   "dsm_inv_2 A to Y at tt_025C_0v50"
set chain "reference chain at tt_025C_0v50"

# -----------------------------------------------------------------------------
# Window growth
# -----------------------------------------------------------------------------

# Stands in for char::run_round. A point settles once its window reaches the
# need it carries, and gives that window as its delay.
proc settling_round {jobs round} {
    set outcome [dict create]
    foreach job $jobs {
        set keys {}
        foreach point [dict get $job points] {
            set key [dict get $point key]
            lappend keys $key
            if {[dict get $point window] < [dict get $point need]} {
                dict set outcome [dict get $job label] $key unsettled
            } else {
                dict set outcome [dict get $job label] $key [dict create delay [dict get $point window]]
            }
        }
        lappend ::rounds [list $round $keys]
    }
    return $outcome
}

# Gives no result for any point
proc silent_round {jobs round} {
    return [dict create]
}

# One arc job with a point for each need, in windows of the first round
proc arc_job {args} {
    set points {}
    set key 0
    foreach need $args {
        lappend points [dict create key $key window 2.5e-9 need [expr {2.5e-9 * $need}] \
            where "slew 132.53 ns (index 2), load 17.795 fF (index $key), A rise"]
        incr key
    }
    return [dict create label $::arc points $points]
}

test char-1.1 {the window doubles, at most three times} -body {
    list $char::window_growth $char::window_rounds
} -result {2 3}

test char-1.2 {a point that needs the last growth, eight windows, settles} -body {
    set results [char::settle [list [arc_job 8]] settling_round]
    list [dict keys $results] [expr {[dict get $results $arc 0 delay] / 2.5e-9}]
} -result [list [list $arc] 8.0]

test char-1.3 {a point that needs one growth more fails with job and point named} -body {
    char::settle [list [arc_job 16]] settling_round
} -returnCodes error -result "char: $arc: no settled edge at slew 132.53 ns (index 2),\
    load 17.795 fF (index 0), A rise after 3 growths of 2 times (last window 2e-08 s)"

test char-1.4 {only unsettled points run again} -setup {
    set ::rounds {}
} -body {
    char::settle [list [arc_job 1 8]] settling_round
    set ::rounds
} -result {{0 {0 1}} {1 1} {2 1} {3 1}}

test char-1.5 {a point without a result fails} -body {
    char::settle [list [arc_job 1]] silent_round
} -returnCodes error -result "char: $arc: no result for point 0"

# -----------------------------------------------------------------------------
# Slowest side state
# -----------------------------------------------------------------------------

test char-2.1 {the greater delay wins when it comes second} -body {
    char::slowest {{!B 232.14} {B 241.70}}
} -result B

test char-2.2 {the greater delay wins when it comes first} -body {
    char::slowest {{!B 241.70} {B 232.14}}
} -result !B

test char-2.3 {a delay in words fails} -body {
    char::slowest {{!B 232.14} {B slow}}
} -returnCodes error -result {char: side state B has delay 'slow'}

test char-2.4 {a delay that is not a number fails} -body {
    char::slowest {{!B nan} {B 241.70}}
} -returnCodes error -result {char: side state !B has delay 'nan'}

test char-2.5 {no side state fails} -body {
    char::slowest {}
} -returnCodes error -result {char: no side state to choose from}

# -----------------------------------------------------------------------------
# Output reading
# -----------------------------------------------------------------------------

# Output of an arc deck with one point, as ngspice 45 prints it
proc point_output {args} {
    return [join [list "Circuit: * $::arc" "" "No. of Data Rows : 404" {*}$args] \n]\n
}

proc read_point {output} {
    char::parse $::arc [list char::point_figures {0} {delay slew cross supply}] $output
}

proc chain_output {finish delay_fall} {
    return [join [list "Circuit: * $::chain" "" \
        "finish = $finish" \
        "slew_rise = 1.331200e-07" \
        "slew_fall = 1.319400e-07" \
        "delay_rise = 1.207700e-07" \
        "delay_fall = $delay_fall"] \n]\n
}

set delay_0  "delay_0 = 2.321400e-07"
set slew_0   "slew_0 = 3.846200e-07"
set cross_0  "cross_0 = 4.512300e-07"
set supply_0 "supply_0 = -2.107100e-14"
set settled  "settled_0 = 1.000000e+00"

test char-3.1 {a settled point is read} -body {
    read_point [point_output $delay_0 $slew_0 $cross_0 $supply_0 $settled]
} -result {0 {delay 2.321400e-07 slew 3.846200e-07 cross 4.512300e-07 supply -2.107100e-14}}

test char-3.2 {an unsettled point is read as such} -body {
    read_point [point_output "settled_0 = 0.000000e+00"]
} -result {0 unsettled}

test char-3.3 {a missing figure fails with the arc named} -body {
    read_point [point_output $delay_0 $cross_0 $supply_0 $settled]
} -returnCodes error -result "char: $arc: ngspice printed no slew_0"

test char-3.4 {an empty output fails with the arc named} -body {
    read_point " \n\n"
} -returnCodes error -result "char: $arc: ngspice printed nothing"

test char-3.5 {a figure that is not a number fails} -body {
    read_point [point_output "delay_0 = nan" $slew_0 $cross_0 $supply_0 $settled]
} -returnCodes error -result "char: $arc: garbled line 'delay_0 = nan'"

test char-3.6 {a figure in words fails} -body {
    read_point [point_output $delay_0 "slew_0 = slow" $cross_0 $supply_0 $settled]
} -returnCodes error -result "char: $arc: garbled line 'slew_0 = slow'"

# ngspice goes on after a failed measure and still prints every other figure
test char-3.7 {a failed measure fails the point} -body {
    read_point [point_output \
        "Error: measure  m_delay_0  trig(TARG) : out of interval" \
        $delay_0 $slew_0 $cross_0 $supply_0 $settled]
} -returnCodes error -result "char: $arc: ngspice reported\
    'Error: measure  m_delay_0  trig(TARG) : out of interval'"

test char-3.8 {a settled flag of one half fails} -body {
    read_point [point_output $delay_0 $slew_0 $cross_0 $supply_0 "settled_0 = 5.000000e-01"]
} -returnCodes error -result "char: $arc: settled_0 printed '5.000000e-01'"

test char-3.9 {a settled flag of two fails} -body {
    read_point [point_output $delay_0 $slew_0 $cross_0 $supply_0 "settled_0 = 2.000000e+00"]
} -returnCodes error -result "char: $arc: settled_0 printed '2.000000e+00'"

test char-3.10 {a chain that settles just short of the ceiling is read} -body {
    dict get [char::parse $chain char::chain_figures [chain_output 9.990000e-01 1.153200e-07]] finish
} -result 9.990000e-01

test char-3.11 {a chain that reaches the 1 s ceiling fails} -body {
    char::parse $chain char::chain_figures [chain_output 1.000000e+00 1.153200e-07]
} -returnCodes error -result "char: $chain: the last stage did not settle before the 1 s ceiling"

test char-3.12 {a chain delay of zero fails} -body {
    char::parse $chain char::chain_figures [chain_output 3.412300e-06 0.000000e+00]
} -returnCodes error -result "char: $chain: delay_fall is 0.000000e+00"

test char-3.13 {a chain without a slew fails with the corner named} -body {
    set output [string map {"slew_rise = 1.331200e-07\n" ""} [chain_output 3.412300e-06 1.153200e-07]]
    char::parse "reference chain at ss_025C_0v50" char::chain_figures $output
} -returnCodes error -result {char: reference chain at ss_025C_0v50: ngspice printed no slew_rise}

test char-3.14 {a garbled chain slew fails with the corner named} -body {
    set output [string map {"slew_fall = 1.319400e-07" "slew_fall = nan"} [chain_output 3.412300e-06 1.153200e-07]]
    char::parse "reference chain at ss_025C_0v50" char::chain_figures $output
} -returnCodes error -result {char: reference chain at ss_025C_0v50: garbled line 'slew_fall = nan'}

# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

# Runs a body with a stand-in ngspice first on PATH. auto_execok keeps what it
# found, so the cache is cleared on the way in and on the way out.
proc with_ngspice {script body} {
    global env
    set folder [file join $::runs bin_[file rootname $script]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $script] [file join $folder ngspice]
    file attributes [file join $folder ngspice] -permissions 0755
    set saved $env(PATH)
    set env(PATH) $folder:$saved
    auto_reset
    try {
        uplevel 1 $body
    } finally {
        set env(PATH) $saved
        auto_reset
    }
}

proc probe_job {name} {
    dict create label $::arc folder [file join $::runs run $name] \
        lines [list "* $::arc" ".end"]
}

test char-4.1 {an ngspice exit of one fails with the job named} -body {
    with_ngspice char_ngspice_fails.sh {
        char::run_jobs [list [probe_job fails]]
    }
} -returnCodes error -match glob -result "char: $arc: ngspice failed: *rejects run.sp"

test char-4.2 {an ngspice run that prints nothing fails when read} -body {
    with_ngspice char_ngspice_silent.sh {
        set outputs [char::run_jobs [list [probe_job silent]]]
    }
    read_point [dict get $outputs $arc]
} -returnCodes error -result "char: $arc: ngspice printed nothing"

test char-4.3 {each run folder keeps ngspice to one thread} -body {
    with_ngspice char_ngspice_silent.sh {
        char::run_jobs [list [probe_job threads]]
    }
    set channel [open [file join $runs run threads .spiceinit]]
    set text [read $channel]
    close $channel
    string trim $text
} -result {set num_threads=1}

# -----------------------------------------------------------------------------
# Settle limit
# -----------------------------------------------------------------------------

# An RC of 1 us on the output node of dsm_inv_2 comes within 1 % of VDD of its
# final 0.5 V at 4.605 us, so a window of 4.58 us falls just short and one of
# 4.63 us is just past. No models are read.
proc settle_probe {window} {
    set lines [list "* settle probe" \
        "Vin  in     0  PULSE(0 0.5 0 1n 1n 1 2)" \
        "R1   in     out_y  1k" \
        "C1   out_y  0  1n" \
        ".control" \
        "set level_y_s1 = 0.5" \
        "tran 10n $window 0 10n" \
        {*}[char::settle_lines dsm_inv_2 {vdd 0.5} 0 s1] \
        "print settled_0" \
        ".endc" ".end"]
    set label "settle probe at $window"
    set outputs [char::run_jobs [list [dict create label $label \
        folder [file join $::runs run settle_$window] lines $lines]]]
    dict get [char::parse $label {char::point_figures 0 {}} [dict get $outputs $label]] 0
}

test char-4.4 {an output 1 % of VDD and a little more from its level is unsettled} -body {
    settle_probe 4.58u
} -result unsettled

test char-4.5 {an output just within 1 % of VDD of its level is settled} -body {
    settle_probe 4.63u
} -result {}

# -----------------------------------------------------------------------------
# Functions and arcs
# -----------------------------------------------------------------------------

proc truth {function} {
    lmap state [char::states {A B}] {char::evaluate $function $state}
}

test char-5.1 {an inverter function} -body {
    list [char::evaluate !A {A 0}] [char::evaluate !A {A 1}]
} -result {1 0}

test char-5.2 {an AND function over every state} -body {
    truth A&B
} -result {0 0 0 1}

test char-5.3 {an XNOR function over every state} -body {
    truth !(A^B)
} -result {1 0 0 1}

test char-5.4 {constant functions} -body {
    list [char::evaluate 1 {}] [char::evaluate 0 {}]
} -result {1 0}

test char-5.5 {a pin that is no input fails} -body {
    char::evaluate A&C {A 1 B 0}
} -returnCodes error -result {char: function 'A&C' names C, which is no input}

test char-5.6 {an OR written with a plus fails} -body {
    char::evaluate A+B {A 1 B 0}
} -returnCodes error -result {char: function 'A+B' holds an operator the characteriser does not read}

# Liberty reads two pins side by side as their AND
test char-5.7 {an AND written with a space fails} -body {
    char::evaluate {A B} {A 0 B 1}
} -returnCodes error -result {char: function 'A B' has two terms with no operator between them}

proc case_text {cases} {
    lmap case $cases {
        list [char::condition [dict get $case side]] [dict get $case input] [dict get $case output]
    }
}

# Pin decks build states in counting order and arc decks by merging the side
# state with the pin, so both must give the same label
test char-5.10 {a state's label keeps to the pin names, not to the order given} -body {
    list [char::state_label {B 0 A 1}] [char::state_label {A 1 B 0}] [char::state_label {}]
} -result {s10 s10 s}

test char-5.8 {the inverter arc is negative unate} -body {
    set found [char::arc_cases dsm_inv_2 A Y]
    list [char::timing_sense $found] {*}[case_text $found]
} -result {negative_unate {{} rise fall} {{} fall rise}}

test char-5.9 {an XNOR arc is non-unate and runs every side state} -setup {
    set saved $char::cells
    dict set char::cells probe_xnor2 {inputs {A B} outputs {Y "!(A^B)"}}
} -body {
    set found [char::arc_cases probe_xnor2 A Y]
    list [char::arcs_of probe_xnor2] [char::timing_sense $found] {*}[case_text $found]
} -cleanup {
    set char::cells $saved
} -result {{{A Y} {B Y}} non_unate {!B rise fall} {!B fall rise} {B rise rise} {B fall fall}}

test char-5.11 {the adder's sum arc from CI is non-unate over all four side states} -body {
    set found [char::arc_cases dsm_fa_2 CI S]
    list [char::timing_sense $found] {*}[case_text $found]
} -result {non_unate {!A&!B rise rise} {!A&!B fall fall} {!A&B rise fall} {!A&B fall rise}\
    {A&!B rise fall} {A&!B fall rise} {A&B rise rise} {A&B fall fall}}

test char-5.12 {the adder's carry arc from A is positive unate where B and CI differ} -body {
    set found [char::arc_cases dsm_fa_2 A CO]
    list [char::timing_sense $found] {*}[case_text $found]
} -result {positive_unate {!B&CI rise rise} {!B&CI fall fall} {B&!CI rise rise} {B&!CI fall fall}}

test char-5.13 {the adder has six arcs, and its pins run every state of the other two} -body {
    list [char::arcs_of dsm_fa_2] [llength [char::states {B CI}]] \
        [char::evaluate [char::cell_function dsm_fa_2 CO] {A 1 B 0 CI 1}] \
        [char::evaluate [char::cell_function dsm_fa_2 S] {A 1 B 0 CI 1}]
} -result {{{A S} {B S} {CI S} {A CO} {B CO} {CI CO}} 4 1 0}

# -----------------------------------------------------------------------------
# Index
# -----------------------------------------------------------------------------

# Middle of four dsm_inv_2 inputs of 4.4486 fF, as the typical Liberty has it
set middle [expr {4 * 4.4486}]

proc ratios {points} {
    lmap value [lrange $points 1 end] previous [lrange $points 0 end-1] {
        expr {$value / $previous}
    }
}

test char-6.1 {a light need keeps a ratio of two about an exact middle} -body {
    set points [char::geometric $middle 51.986]
    list [llength $points] [expr {[lindex $points 2] == $middle}] [ratios $points]
} -result {5 1 {2.0 2.0 2.0 2.0}}

test char-6.2 {a need of four middles still takes a ratio of two} -body {
    set need [expr {4 * $middle}]
    set points [char::geometric $middle $need]
    list [expr {[lindex $points end] == $need}] [ratios $points]
} -result {1 {2.0 2.0 2.0 2.0}}

test char-6.3 {a need of 100 fF sets the top} -body {
    set points [char::geometric $middle 100.0]
    list [char::number [lindex $points end]] [expr {[lindex $points end] >= 100.0}] \
        [expr {[lindex $points 2] == $middle}]
} -result {100.00 1 1}

test char-6.4 {a need just past four middles sets the top} -body {
    set points [char::geometric $middle 72.0]
    list [char::number [lindex $points end]] [expr {[lindex $points end] >= 72.0}] \
        [expr {[lindex $points 2] == $middle}]
} -result {72.000 1 1}

test char-6.11 {an output slew just past the largest input slew raises the top} -body {
    list [char::slew_short 795.21 795.22] [char::slew_short 795.21 795.21] \
        [char::slew_short 795.22 795.21]
} -result {1 0 0}

test char-6.12 {a slew that is no positive number fails} -body {
    lmap pair {{795.21 nan} {0 705.93} {795.21 slow}} {
        catch {char::slew_short {*}$pair} message
        set message
    }
} -result {{char: slew 'nan' is no positive number} {char: slew '0' is no positive number}\
    {char: slew 'slow' is no positive number}}

test char-6.5 {a zero or negative middle or need fails} -body {
    lmap pair [list {0 51.986} [list $middle 0] {-17.7944 51.986} [list $middle -1]] {
        catch {char::geometric {*}$pair} message
        set message
    }
} -result {{char: index from middle 0 and need 51.986} {char: index from middle 17.7944 and need 0}\
    {char: index from middle -17.7944 and need 51.986} {char: index from middle 17.7944 and need -1}}

test char-6.6 {a heaviest net without its sink capacitance fails} -body {
    char::heaviest_load {dsm_inv_2,A 4.4486}
} -returnCodes error -result {char: no capacitance measured for dsm_xnor2_2 B, a sink of the heaviest net}

# 7 x 2.0 + 2 x 1.5 + 3.5 + 1.5 x 29.983 fF
test char-6.7 {the heaviest net is seven XNOR and two XOR B inputs, the largest adder input and one and a half wires} -body {
    char::number [char::heaviest_load {dsm_inv_2,A 4.4486 dsm_xnor2_2,A 3.0 dsm_xnor2_2,B 2.0
        dsm_xor2_2,A 2.5 dsm_xor2_2,B 1.5 dsm_fa_2,A 2.5 dsm_fa_2,B 3.0 dsm_fa_2,CI 3.5}]
} -result 65.475

test char-6.13 {a sink of * takes the larger input in either order} -body {
    list [char::sink_capacitance {dsm_xnor2_2,A 2.0 dsm_xnor2_2,B 3.0} dsm_xnor2_2 *] \
         [char::sink_capacitance {dsm_xnor2_2,A 3.0 dsm_xnor2_2,B 2.0} dsm_xnor2_2 *] \
         [char::sink_capacitance {dsm_inv_2,A 4.0 dsm_xnor2_2,B 3.0} * *] \
         [char::sink_capacitance {dsm_xnor2_2,B 3.0 dsm_inv_2,A 4.0} * *]
} -result {3.0 3.0 4.0 4.0}

test char-6.14 {a named sink pin takes that pin alone} -body {
    char::sink_capacitance {dsm_xnor2_2,A 3.0 dsm_xnor2_2,B 2.0} dsm_xnor2_2 B
} -result 2.0

# Finding D1 of the design review: the first top covers a cell that meets the
# drive rule, so make lib needs one round of arcs.
test char-6.15 {the committed Liberty needed no raise of its first slew top} -body {
    set misses {}
    foreach corner {tt_025C_0v50 ss_025C_0v50} {
        set channel [open [file join $root lib dsm_$corner.lib]]
        set text [read $channel]
        close $channel
        if {![regexp {top at first[\s*]+([0-9.]+) x ([0-9.]+) x ([0-9.]+) ns = ([0-9.]+) ns} $text \
                    -> limit margin inverter first]
                || ![regexp {index_1 \("([^"]*)"\);} $text -> slews]} {
            error "lib/dsm_$corner.lib has no first slew top or slew index"
        }
        set top [lindex [split $slews ,] end]
        if {abs($limit * $margin * $inverter / $first - 1) > 1e-3 || abs($top / $first - 1) > 1e-3} {
            lappend misses [format "%s top %.5g ns, first top %.5g ns" $corner $top $first]
        }
    }
    set misses
} -result {}

test char-6.16 {the first top is the limit, the margin and the slower edge, rise slower} -body {
    char::number [expr {1e9 * [char::first_top top {rise 1220.0e-9 fall 151.45e-9} 1.25]}]
} -result 1830.0

test char-6.17 {the first top is the limit, the margin and the slower edge, fall slower} -body {
    char::number [expr {1e9 * [char::first_top top {rise 151.45e-9 fall 1220.0e-9} 1.25]}]
} -result 1830.0

test char-6.18 {a missing edge of the top-load run fails with the corner named} -body {
    char::first_top "reference top load at ss_025C_0v50" {rise 4028.6e-9} 1.25
} -returnCodes error -result {char: reference top load at ss_025C_0v50: no fall slew}

test char-6.19 {a slew of the top-load run that is no positive number fails} -body {
    lmap slews {{rise nan fall 1e-7} {rise 0 fall 1e-7} {rise 1e-6 fall slow}} {
        catch {char::first_top "reference top load at tt_025C_0v50" $slews 1.25} message
        set message
    }
} -result {{char: reference top load at tt_025C_0v50: rise slew 'nan' is no positive number}\
    {char: reference top load at tt_025C_0v50: rise slew '0' is no positive number}\
    {char: reference top load at tt_025C_0v50: fall slew 'slow' is no positive number}}

# Stands in for the arc stage: the slowest output slew at the top load of each
# round, in ns, for every corner it runs
proc slow_arcs {worsts round corners slews} {
    set tables [dict create]
    foreach corner $corners {
        dict set tables dsm_inv_2,[dict get $corner name] {A Y} \
            [list {rise 4 4} [list slew [lindex $worsts $round]]]
    }
    lappend ::arc_rounds $round
    return $tables
}

set first_slews [char::slew_index 132.53e-9 1830.0e-9]

test char-6.20 {an output slew just above the first top forces a second round} -body {
    set ::arc_rounds {}
    lassign [char::arc_rounds {{name tt_025C_0v50}} {tt_025C_0v50 {slew 132.53e-9}} \
        [dict create tt_025C_0v50 $first_slews] [list slow_arcs {1830.4 1835.0}]] tables slews rounds
    list $rounds $::arc_rounds [char::number [expr {1e9 * [lindex [dict get $slews tt_025C_0v50] end]}]]
} -match glob -output * -result {2 {0 1} 2288.0}

test char-6.21 {an output slew just inside the first top runs one round} -body {
    set ::arc_rounds {}
    lassign [char::arc_rounds {{name tt_025C_0v50}} {tt_025C_0v50 {slew 132.53e-9}} \
        [dict create tt_025C_0v50 $first_slews] [list slow_arcs {1829.9}]] tables slews rounds
    list $rounds $::arc_rounds [char::number [expr {1e9 * [lindex [dict get $slews tt_025C_0v50] end]}]]
} -match glob -output * -result {1 0 1830.0}

test char-6.8 {numbers keep five significant digits} -body {
    lmap value {72.43 0.0898 1003.94 -0.0898 -72.43} {char::number $value}
} -result {72.430 0.089800 1003.9 -0.089800 -72.430}

test char-6.9 {a number that rounds up to the next decade keeps five digits} -body {
    list [char::number 9.99996] [char::number 0.0999996]
} -result {10.000 0.10000}

test char-6.10 {a number in words fails} -body {
    char::number fast
} -returnCodes error -result {char: 'fast' is no number}

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

test char-7.1 {both corners of the limits file are read} -body {
    lmap corner [char::corners [file join $root signoff dsm.limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd]
    }
} -result {{tt_025C_0v50 tt 0.5} {ss_025C_0v50 ss 0.5}}

test char-7.2 {a missing limits file fails} -body {
    char::corners [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {char: no limits file *no_such_limits.toml}

test char-7.3 {a garbled supply fails} -body {
    char::corners [file join $cases char_corner_garbled.toml]
} -returnCodes error -result {char: corner tt_025C_0v50 has vdd '0v50'}

# -----------------------------------------------------------------------------
# Verilog point
# -----------------------------------------------------------------------------

# Entries around the specify point 2 2 carry other delays, so a wrong place shows
set table [dict create \
    {rise 2 1} {delay 120.5}   {rise 2 2} {delay 232.1449} {rise 2 3} {delay 431.7} \
    {fall 2 1} {delay 61.2}    {fall 2 2} {delay 109.0213} {fall 2 3} {delay 198.4}]

test char-8.1 {the specify delays are the entries at the specify point} -body {
    list $char::specify_point [char::specify_delays $table]
} -result {{2 2} {232.14 109.02}}

test char-8.2 {a slower fall given first still comes back second} -body {
    char::specify_delays [dict create {fall 2 2} {delay 109.0213} {rise 2 2} {delay 72.43}]
} -result {72.430 109.02}

test char-8.3 {a specify delay is the text of its Liberty entry} -body {
    set full [dict create]
    foreach edge {rise fall} scale {1.0 0.5} {
        for {set i 0} {$i < 5} {incr i} {
            for {set j 0} {$j < 5} {incr j} {
                dict set full [list $edge $i $j] delay [expr {$scale * (50.0 + 61.37 * $i + 23.9 * $j)}]
            }
        }
    }
    set texts {}
    foreach edge {rise fall} {
        set rows [regexp -all -inline {"[^"]*"} [char::table_text $full $edge delay "  "]]
        lappend texts [lindex [split [string trim [lindex $rows 2] {"}] ,] 2]
    }
    list [char::specify_delays $full] [lmap text $texts {string trim $text}]
} -result {{220.54 110.27} {220.54 110.27}}

test char-8.4 {a table without the specify point fails} -body {
    char::specify_delays [dict create {rise 2 2} {delay 232.1449} {fall 2 3} {delay 198.4}]
} -returnCodes error -result {char: no fall entry at the specify point 2 2}

cleanupTests
