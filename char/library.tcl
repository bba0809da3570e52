# =============================================================================
# library.tcl  Cells, functions and index rule of the characteriser
# =============================================================================

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Inputs and output functions
    variable cells {
        dsm_inv_2   {inputs {A}   outputs {Y "!A"}}
        dsm_tap_1   {inputs {}    outputs {}}
        dsm_tie_1   {inputs {}    outputs {HI "1" LO "0"}}
        dsm_xnor2_2 {inputs {A B} outputs {Y "!(A^B)"}}
        dsm_and2_2  {inputs {A B} outputs {Y "A&B"}}
        dsm_fill_1  {inputs {}    outputs {}}
        dsm_buf_4   {inputs {A}   outputs {Y "A"}}
        dsm_xor2_2  {inputs {A B} outputs {Y "A^B"}}
        dsm_fa_2    {inputs {A B CI} outputs {S "A^B^CI" CO "(A&B)|(A&CI)|(B&CI)"}}
    }

    # The heaviest net of the MAC, from the architecture, section 7, and finding
    # R10 of the design review. A sign line A of the multiplier feeds pin B of
    # seven XNORs and two XORs, which form the group's top bit complemented,
    # and one adder input. A sink pin of * is the cell's largest input. The
    # wire is that of the sign line A[2] of the routed multiplier, 29.983 fF
    # in OpenSTA's report_net with the OpenRCX parasitics of make block.
    variable heaviest_net {
        sinks       {{dsm_xnor2_2 B 7} {dsm_xor2_2 B 2} {dsm_fa_2 * 1}}
        wire_ff     29.983
        wire_margin 1.5
    }

    # Index and window rules
    variable unit_cell      dsm_inv_2
    variable unit_pin       A
    variable fanout         4
    variable slew_margin    1.2
    variable slew_growth    1.25
    variable slew_rounds    3
    variable window_delays  4
    variable window_growth  2
    variable window_rounds  3
    variable settle_share   0.01
    variable steps          400
    variable slew_low       0.2
    variable slew_high      0.8
    variable gmin           1e-15
}

# -----------------------------------------------------------------------------
# Numbers
# -----------------------------------------------------------------------------

# Five significant digits in plain decimals. Liberty tables and Verilog delays
# share it, so a specify delay is the very text of its table entry.
proc char::number {value} {
    if {![string is double -strict $value] || $value != $value} {
        error "char: '$value' is no number"
    }
    if {$value == 0} {
        return 0.0
    }

    # exponent after rounding, so that 9.99996 gives 10.000
    regexp {e([-+][0-9]+)$} [format %.4e $value] -> exponent
    scan $exponent %d exponent
    set decimals [expr {max(1, 4 - $exponent)}]
    return [format %.${decimals}f $value]
}

# -----------------------------------------------------------------------------
# Functions
# -----------------------------------------------------------------------------

proc char::cell_inputs {cell} {
    variable cells
    return [dict get $cells $cell inputs]
}

proc char::cell_outputs {cell} {
    variable cells
    return [dict keys [dict get $cells $cell outputs]]
}

proc char::cell_function {cell output} {
    variable cells
    return [dict get $cells $cell outputs $output]
}

# Liberty function of one state
proc char::evaluate {function state} {
    if {[regexp {[^A-Za-z0-9_!&|^() ]} $function]} {
        error "char: function '$function' holds an operator the characteriser does not read"
    }
    set expression ""
    set previous ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!&|^()]} $function] {
        set kind [expr {[regexp {^[A-Za-z0-9_]} $token] ? "term" : $token}]

        # Liberty reads two terms side by side as their AND, which this reader refuses
        if {$previous in {term )} && $kind in {term ! (}} {
            error "char: function '$function' has two terms with no operator between them"
        }
        set previous $kind
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $state $token]} {
                error "char: function '$function' names $token, which is no input"
            }
            append expression [dict get $state $token]
        } elseif {$token eq "!"} {
            append expression "!"
        } else {
            append expression " $token "
        }
    }
    return [expr "($expression) & 1"]
}

# States in counting order
proc char::states {pins} {
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        set index 0
        foreach pin $pins {
            dict set state $pin [expr {($code >> ($count - 1 - $index)) & 1}]
            incr index
        }
        lappend states $state
    }
    return $states
}

# Liberty condition of a state
proc char::condition {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Sensitising cases of an arc
proc char::arc_cases {cell pin output} {
    set function [cell_function $cell $output]
    set others [lsearch -all -inline -not -exact [cell_inputs $cell] $pin]
    set cases {}
    foreach side [states $others] {
        set low  [evaluate $function [dict merge $side [list $pin 0]]]
        set high [evaluate $function [dict merge $side [list $pin 1]]]
        if {$low == $high} { continue }
        foreach edge {rise fall} {
            set final [expr {$edge eq "rise" ? $high : $low}]
            lappend cases [dict create side $side input $edge output [expr {$final ? "rise" : "fall"}]]
        }
    }
    return $cases
}

# Timing sense from the cases
proc char::timing_sense {cases} {
    set senses {}
    foreach case $cases {
        lappend senses [expr {[dict get $case input] eq [dict get $case output] ? "positive_unate" : "negative_unate"}]
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] == 0} {
        error "char: an arc with no case has no sense"
    }
    return [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
}

# -----------------------------------------------------------------------------
# Slowest side state
# -----------------------------------------------------------------------------

# Label of the greatest delay
proc char::slowest {pairs} {
    if {![llength $pairs]} {
        error "char: no side state to choose from"
    }
    set chosen ""
    foreach pair $pairs {
        lassign $pair label delay
        if {![string is double -strict $delay] || $delay != $delay} {
            error "char: side state $label has delay '$delay'"
        }
        if {$chosen eq "" || $delay > $worst} {
            set chosen $label
            set worst  $delay
        }
    }
    return $chosen
}

# -----------------------------------------------------------------------------
# Index
# -----------------------------------------------------------------------------

# The ratio is at least 2, so that the bottom point is at most a quarter of
# the middle one, one dsm_inv_2 input on the load index.
proc char::geometric {middle need} {
    if {$middle <= 0 || $need <= 0} {
        error "char: index from middle $middle and need $need"
    }
    set ratio [expr {max(2.0, sqrt(double($need) / $middle))}]
    set points [lmap power {-2 -1 0 1} {expr {$middle * pow($ratio, $power)}}]
    return [lappend points [expr {max($need, $middle * $ratio * $ratio)}]]
}

# Capacitance of one sink, where * takes the largest input
proc char::sink_capacitance {capacitances cell pin} {
    set found {}
    dict for {key value} $capacitances {
        lassign [split $key ,] key_cell key_pin
        if {($cell eq "*" || $cell eq $key_cell) && ($pin eq "*" || $pin eq $key_pin)} {
            lappend found $value
        }
    }
    if {![llength $found]} {
        error "char: no capacitance measured for $cell $pin, a sink of the heaviest net"
    }
    return [tcl::mathfunc::max {*}$found]
}

# Heaviest net in fF
proc char::heaviest_load {capacitances} {
    variable heaviest_net
    set total 0.0
    foreach sink [dict get $heaviest_net sinks] {
        lassign $sink cell pin count
        set total [expr {$total + $count * [sink_capacitance $capacitances $cell $pin]}]
    }
    return [expr {$total + [dict get $heaviest_net wire_margin] * [dict get $heaviest_net wire_ff]}]
}

# Load index
proc char::load_index {unit_ff heaviest_ff} {
    variable fanout
    return [geometric [expr {$fanout * $unit_ff}] $heaviest_ff]
}

# Slew index of one corner
proc char::slew_index {reference top} {
    return [geometric $reference $top]
}

# The first top covers a cell that meets the drive rule. Its slower edge at
# the top load is at most the drive limit times that of dsm_inv_2, and the
# margin covers the growth of that edge from the reference slew to the top.
# Slews are edge to seconds; gives seconds.
proc char::first_top {label slews limit} {
    variable slew_margin
    set worst 0.0
    foreach edge {rise fall} {
        if {![dict exists $slews $edge]} {
            error "char: $label: no $edge slew"
        }
        set value [dict get $slews $edge]
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "char: $label: $edge slew '$value' is no positive number"
        }
        set worst [expr {max($worst, $value)}]
    }
    if {![string is double -strict $limit] || $limit <= 0} {
        error "char: $label: drive limit '$limit' is no positive number"
    }
    return [expr {$limit * $slew_margin * $worst}]
}

# A cell at its table edge must drive another inside its table.
proc char::slew_short {top_ns slowest_ns} {
    foreach value [list $top_ns $slowest_ns] {
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "char: slew '$value' is no positive number"
        }
    }
    return [expr {$slowest_ns > $top_ns}]
}
