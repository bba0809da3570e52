# =============================================================================
# netlist.tcl  Writes the gate-level Booth multiplier, mult.v
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] char library.tcl]
source [file join [file dirname $here] booth netlist.tcl]
source [file join [file dirname $here] booth check.tcl]
source [file join $here model.tcl]
unset here

namespace eval mult_netlist {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable liberty lib/dsm_tt_025C_0v50.lib
    variable adder   dsm_fa_2
    variable tie     dsm_tie_1
    variable ports   {MR MD P}
}

# -----------------------------------------------------------------------------
# Lines and instances
# -----------------------------------------------------------------------------

# An instance line as {kind name {pin net ...}}, or nothing for a comment
proc mult_netlist::parse {line} {
    if {![regexp {^\s*(dsm_\w+)\s+(\w+)\s*\((.*)\);\s*$} $line -> kind name pins]} {
        return {}
    }
    set connections {}
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $pins] {
        lappend connections $pin $net
    }
    return [list $kind $name $connections]
}

# Cell levels from the input ports to each net, with the tie nets, which are
# placed last, left out. The tree gives the latest of an adder's bits to CI,
# the carry input.
proc mult_netlist::levels {lines} {
    set instances {}
    set units {}
    foreach line $lines {
        set instance [parse $line]
        if {$instance eq ""} { continue }
        lassign $instance kind name connections
        set connections [dict map {pin net} $connections {
            expr {[string index $net 0] eq "@" ? "" : $net}
        }]
        lappend instances [list $kind $name $connections]
        dict set units $kind 1
    }
    return [check::arrivals $instances $units]
}

# -----------------------------------------------------------------------------
# Typical Liberty
# -----------------------------------------------------------------------------

proc mult_netlist::liberty_text {} {
    variable root
    variable liberty
    set path [file join $root $liberty]
    if {![file readable $path]} {
        error "mult: no file $liberty, the typical Liberty"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The group that opens at the given index, named in the error if it is cut
proc mult_netlist::group {text start name} {
    variable liberty
    if {[catch {check::group_at $text $start} group]} {
        error "mult: the group of $name in $liberty is not closed"
    }
    return $group
}

proc mult_netlist::cell_group {text cell} {
    variable liberty
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "mult: $liberty has no cell $cell"
    }
    return [group $text $start $cell]
}

# Attributes of one pin of a cell, without its timing groups
proc mult_netlist::pin_attributes {text cell pin} {
    variable liberty
    set group [cell_group $text $cell]
    if {![regexp [format {pin \(%s\) \{([^\{\}]*)} $pin] $group -> attributes]} {
        error "mult: cell $cell of $liberty has no pin $pin"
    }
    return $attributes
}

# One number attribute of a pin, or nothing when the pin has none
proc mult_netlist::pin_number {text cell pin attribute} {
    variable liberty
    set attributes [pin_attributes $text $cell $pin]
    if {![regexp [format {\m%s\s*:\s*([^;\s]+)\s*;} $attribute] $attributes -> value]} {
        return ""
    }
    if {![string is double -strict $value] || $value != $value || $value <= 0 || $value >= 1e300} {
        error "mult: $attribute of $cell pin $pin in $liberty is '$value'"
    }
    return $value
}

# The heaviest net of the load index, the top of index_2 of dsm_delay
proc mult_netlist::index_top {text} {
    variable liberty
    set start [string first "lu_table_template (dsm_delay)" $text]
    if {$start < 0 || ![regexp {index_2\s*\(\s*"([^"]*)"\s*\)} [group $text $start dsm_delay] -> index]} {
        error "mult: $liberty has no load index in lu_table_template (dsm_delay)"
    }
    set top [string trim [lindex [split $index ,] end]]
    if {![string is double -strict $top] || $top != $top || $top <= 0 || $top >= 1e300} {
        error "mult: the top of the load index in $liberty is '$top'"
    }
    return $top
}

# The pin load one tie output may drive: its max_capacitance, but never more
# than the pins of the heaviest net of the load index, whose top also holds
# the characteriser's allowance for routed wire. The characteriser gives
# limits only to timed outputs, so a tie pin without one takes the index alone.
proc mult_netlist::tie_limit {text pin} {
    variable tie
    set pins [expr {[index_top $text] - [wire_allowance]}]
    if {$pins <= 0} {
        error "mult: the load index top leaves no pin load past the wire allowance"
    }
    set own [pin_number $text $tie $pin max_capacitance]
    return [expr {$own eq "" ? $pins : min($own, $pins)}]
}

proc mult_netlist::wire_allowance {} {
    return [expr {[dict get $char::heaviest_net wire_margin] * [dict get $char::heaviest_net wire_ff]}]
}

# Every kind and pin of the netlist must be in the Liberty, and every input
# pin must have its capacitance. Gives the capacitances keyed cell,pin.
proc mult_netlist::capacitances {text lines} {
    variable liberty
    set capacitances [dict create]
    foreach line $lines {
        set instance [parse $line]
        if {$instance eq ""} { continue }
        lassign $instance kind name connections
        foreach pin [dict keys $connections] {
            if {[dict exists $capacitances $kind,$pin]} { continue }
            set attributes [pin_attributes $text $kind $pin]
            if {$pin in $check::outputs} {
                if {![regexp {direction\s*:\s*output\s*;} $attributes]} {
                    error "mult: pin $pin of $kind in $liberty is not an output"
                }
                dict set capacitances $kind,$pin ""
                continue
            }
            set value [pin_number $text $kind $pin capacitance]
            if {$value eq "" || ![regexp {direction\s*:\s*input\s*;} $attributes]} {
                error "mult: input $pin of $kind in $liberty has no capacitance"
            }
            dict set capacitances $kind,$pin $value
        }
    }
    return $capacitances
}

# -----------------------------------------------------------------------------
# Dadda tree
# -----------------------------------------------------------------------------

# Targets of the Dadda sequence 2, 3, 4, 6, 9, ... below the tallest column,
# tallest first
proc mult_netlist::targets {heights} {
    set tallest [tcl::mathfunc::max 0 {*}$heights]
    set sequence {}
    for {set target 2} {$target < $tallest} {set target [expr {$target * 3 / 2}]} {
        set sequence [linsert $sequence 0 $target]
    }
    return $sequence
}

# Bits of one column as {net level}, earliest first. Bits of one level keep
# their order.
proc mult_netlist::earliest_first {bits} {
    return [lsort -real -index 1 $bits]
}

# One full adder of the tree from three bits, the latest on CI
proc mult_netlist::full_adder {name bits sum carry} {
    variable adder
    lassign [earliest_first $bits] a b ci
    set level [expr {[lindex $ci 1] + 1}]
    return [list [netlist::cell $adder $name A [lindex $a 0] B [lindex $b 0] CI [lindex $ci 0] \
        S $sum CO $carry] $level]
}

# One half adder, a full adder whose B is tied low, the later bit on CI
proc mult_netlist::half_adder {name bits sum carry} {
    variable adder
    lassign [earliest_first $bits] a ci
    set level [expr {[lindex $ci 1] + 1}]
    return [list [netlist::cell $adder $name A [lindex $a 0] B @LO CI [lindex $ci 0] \
        S $sum CO $carry] $level]
}

# One stage of the tree brings each column to the target, counting the
# carries that the column below passes up in the same stage. The bits each
# adder takes are the earliest, so that late bits skip the stage. Carries
# out of the top column are dropped. Gives {columns lines full half}.
proc mult_netlist::stage {columns number target} {
    set width [llength $columns]
    set next  [lrepeat $width {}]
    set lines {}
    set full  0
    set half  0
    set incoming 0
    for {set column 0} {$column < $width} {incr column} {
        set bits [earliest_first [lindex $columns $column]]
        set height [expr {[llength $bits] + $incoming}]
        set kinds {}
        while {$height > $target} {
            if {$height == $target + 1} {
                lappend kinds half
                incr height -1
            } else {
                lappend kinds full
                incr height -2
            }
        }
        set index 0
        foreach kind $kinds {
            set take [expr {$kind eq "full" ? 3 : 2}]
            if {[llength $bits] < $take} {
                error "mult: stage $number has too few bits in column $column for its target $target"
            }
            set prefix stage${number}_column${column}
            set sum    ${prefix}_sum$index
            set carry  [expr {$column + 1 < $width ? "${prefix}_carry$index" : ""}]
            lassign [${kind}_adder ${prefix}_$kind$index [lrange $bits 0 $take-1] $sum $carry] line level
            lappend lines $line
            set bits [lrange $bits $take end]
            lset next $column [concat [lindex $next $column] [list [list $sum $level]]]
            if {$carry ne ""} {
                set above [expr {$column + 1}]
                lset next $above [concat [lindex $next $above] [list [list $carry $level]]]
            }
            incr $kind
            incr index
        }
        lset next $column [concat $bits [lindex $next $column]]
        set incoming [llength $kinds]
    }
    return [list $next $lines $full $half]
}

# After the tree every column must hold two bits at most
proc mult_netlist::final_rows {columns} {
    set column 0
    foreach bits $columns {
        if {[llength $bits] > 2} {
            error "mult: column $column has [llength $bits] bits after the tree,\
                   more than the final adder takes"
        }
        incr column
    }
    return $columns
}

# The tree on the given targets. Gives {columns lines stages}, where each
# stage is {target full half}.
proc mult_netlist::reduce {columns targets} {
    set lines  {}
    set stages {}
    set number 0
    foreach target $targets {
        incr number
        lassign [stage $columns $number $target] columns stage_lines full half
        lappend lines "" "    // stage $number, columns to $target bits" {*}$stage_lines
        lappend stages [list $target $full $half]
    }
    return [list $columns $lines $stages]
}

# The ripple-carry adder of the two rows, one dsm_fa_2 a column. A column of
# one bit takes a low in its place, and column 0 takes a low as its carry.
proc mult_netlist::final_adder {columns} {
    variable adder
    set lines [list "" "    // final adder"]
    set width [llength $columns]
    set carry @LO
    for {set column 0} {$column < $width} {incr column} {
        set bits [lmap bit [earliest_first [lindex $columns $column]] {lindex $bit 0}]
        while {[llength $bits] < 2} { lappend bits @LO }
        set out [expr {$column + 1 < $width ? "carry$column" : ""}]
        lappend lines [netlist::cell $adder adder$column A [lindex $bits 0] B [lindex $bits 1] \
            CI $carry S "P\[$column\]" CO $out]
        set carry $out
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Ties
# -----------------------------------------------------------------------------

# Sinks in order, each kept with the sinks before it on one tie output while
# the sum of their capacitances is within the limit. Gives the index of the
# output of each sink.
proc mult_netlist::tie_outputs {loads limit} {
    set outputs {}
    set output -1
    set total 0.0
    foreach load $loads {
        if {$load > $limit} {
            error "mult: one input of $load fF is past the tie limit of $limit fF"
        }
        if {$output < 0 || $total + $load > $limit} {
            incr output
            set total 0.0
        }
        set total [expr {$total + $load}]
        lappend outputs $output
    }
    return $outputs
}

# Puts every @HI and @LO of the lines on a tie output. Gives the lines, the
# tie instances and the fan-out of each tie as {pin {sinks fF} ...}.
proc mult_netlist::ties {lines capacitances limits} {
    variable tie
    set sinks {HI {} LO {}}
    set index 0
    foreach line $lines {
        foreach {-> pin level} [regexp -all -inline {\.(\w+)\(@(HI|LO)\)} $line] {
            set kind [lindex [parse $line] 0]
            dict lappend sinks $level [list $index $pin [dict get $capacitances $kind,$pin]]
        }
        incr index
    }
    set count  0
    set counts [dict create]
    set totals [dict create]
    foreach level {HI LO} {
        set loads [lmap sink [dict get $sinks $level] {lindex $sink 2}]
        set outputs [tie_outputs $loads [dict get $limits $level]]
        foreach sink [dict get $sinks $level] output $outputs {
            lassign $sink index pin load
            set net [expr {$level eq "HI" ? "high$output" : "low$output"}]
            set line [lindex $lines $index]
            lset lines $index [string map [list ".$pin\(@$level\)" ".$pin\($net\)"] $line]
            dict incr counts $level,$output
            set total [expr {[dict exists $totals $level,$output] ? [dict get $totals $level,$output] : 0.0}]
            dict set totals $level,$output [expr {$total + $load}]
        }
        if {[llength $outputs]} {
            set count [expr {max($count, [lindex $outputs end] + 1)}]
        }
    }
    set instances {}
    set fanout {}
    for {set output 0} {$output < $count} {incr output} {
        set pins {}
        set loads {}
        foreach level {HI LO} net [list high$output low$output] {
            if {[dict exists $counts $level,$output]} {
                lappend pins $level $net
                set key $level,$output
                lappend loads $level [list [dict get $counts $key] [dict get $totals $key]]
            } else {
                lappend pins $level ""
            }
        }
        lappend instances [netlist::cell $tie tie$output {*}$pins]
        lappend fanout $loads
    }
    return [list $lines $instances $fanout]
}

# -----------------------------------------------------------------------------
# Module
# -----------------------------------------------------------------------------

# Nets of the instances that are no port: vectors by name, then single nets
# in the order they first appear
proc mult_netlist::wires {lines} {
    variable ports
    set vectors [dict create]
    set singles {}
    foreach line $lines {
        set instance [parse $line]
        if {$instance eq ""} { continue }
        foreach {pin net} [lindex $instance 2] {
            if {$net eq ""} { continue }
            if {[regexp {^(\w+)\[(\d+)\]$} $net -> name bit]} {
                if {$name in $ports} { continue }
                set top [expr {[dict exists $vectors $name] ? [dict get $vectors $name] : 0}]
                dict set vectors $name [expr {max($bit, $top)}]
            } elseif {$net ni $singles} {
                lappend singles $net
            }
        }
    }
    set wires {}
    foreach name [lsort [dict keys $vectors]] {
        lappend wires [format "    wire %-6s %s;" "\[[dict get $vectors $name]:0\]" $name]
    }
    foreach net $singles {
        lappend wires "    wire $net;"
    }
    return $wires
}

# Encoders and selection of the four groups, with the top bits complemented
proc mult_netlist::selection {} {
    set lines {}
    for {set group 0} {$group < $booth::groups} {incr group} {
        lappend lines "" {*}[netlist::encoder $group @LO] "" {*}[netlist::selection $group complemented]
    }
    return $lines
}

# The columns of the model as nets of the selection, with their levels. The
# constant's ones come from a tie.
proc mult_netlist::columns {levels} {
    set columns {}
    foreach terms [mult::columns] {
        set bits {}
        foreach term $terms {
            set name [lindex $term 0]
            if {$name eq "1"} {
                lappend bits [list @HI 0]
                continue
            }
            if {[regexp {^!PP(\d+)\[\d+\]$} $name -> group]} {
                set name g${group}_top_n
            }
            if {![dict exists $levels $name]} {
                error "mult: the selection drives no net $name"
            }
            lappend bits [list $name [dict get $levels $name]]
        }
        lappend columns $bits
    }
    return $columns
}

# The whole multiplier as {text figures}. The figures give the stages, the
# tie fan-out and the count of each kind of cell.
proc mult_netlist::build {} {
    set text [liberty_text]

    # tree
    set selection [selection]
    set columns [columns [levels $selection]]
    lassign [reduce $columns [targets [lmap bits $columns {llength $bits}]]] columns tree stages
    set adder [final_adder [final_rows $columns]]

    # ties
    set body [concat $selection $tree $adder]
    set capacitances [capacitances $text $body]
    set limits [dict create HI [tie_limit $text HI] LO [tie_limit $text LO]]
    lassign [ties $body $capacitances $limits] body instances fanout

    set lines [list \
        "// =============================================================================" \
        "// mult.v  8 x 8 Booth multiplier on dsm cells, by block/mult/netlist.tcl" \
        "// =============================================================================" \
        "" \
        "module mult (" \
        "    input  \[7:0\]  MR," \
        "    input  \[7:0\]  MD," \
        "    output \[15:0\] P" \
        ");" \
        ""]
    lappend lines {*}[wires [concat $instances $body]] "" "    // constants" {*}$instances
    lappend lines {*}$body "" "endmodule"

    set kinds [dict create]
    foreach line [concat $instances $body] {
        set instance [parse $line]
        if {$instance ne ""} { dict incr kinds [lindex $instance 0] }
    }
    set figures [dict create stages $stages ties $fanout limits $limits \
        cells [lsort -stride 2 -index 0 $kinds]]
    return [list "[join $lines \n]\n" $figures]
}

proc mult_netlist::text {} {
    return [lindex [build] 0]
}

proc mult_netlist::report {figures} {
    set lines {}
    set number 0
    foreach stage [dict get $figures stages] {
        lassign $stage target full half
        lappend lines [format "mult: stage %d to %d bits, %d full and %d half adders" \
            [incr number] $target $full $half]
    }
    set number 0
    foreach tie [dict get $figures ties] {
        set parts {}
        dict for {level load} $tie {
            lassign $load sinks total
            lappend parts [format "%s %d inputs %.5g fF of %.5g" $level $sinks $total \
                [dict get $figures limits $level]]
        }
        lappend lines "mult: tie$number [join $parts {, }]"
        incr number
    }
    set parts {}
    dict for {kind count} [dict get $figures cells] {
        lappend parts "$count $kind"
    }
    lappend lines "mult: [join $parts {, }]"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set path [file join $mult_netlist::root block mult mult.v]
        if {[llength $argv]} {
            set path [lindex $argv 0]
        }
        lassign [mult_netlist::build] text figures
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts [mult_netlist::report $figures]
        puts "netlist: wrote $path"
    } message]} {
        puts stderr $message
        exit 1
    }
}
