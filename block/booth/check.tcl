# =============================================================================
# check.tcl  Booth selection in Icarus against the reference model
# =============================================================================

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval check {
    variable root     [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable netlist  block/booth/booth.v
    variable bench    block/booth/booth_tb.v
    variable liberty  lib/dsm_tt_025C_0v50.lib
    variable directed tests/cases/booth_directed.txt
    variable folder   build/booth

    # Output pins of the dsm cells, dsm_fa_2's among them for the multiplier
    variable outputs  {Y HI LO S CO}
}

proc check::read_file {path} {
    if {![file readable $path]} {
        error "check: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Wait per vector
# -----------------------------------------------------------------------------

# The text of the group that opens at the given index, braces matched
proc check::group_at {text start} {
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
    error "check: a Liberty group is not closed"
}

proc check::cell_group {text cell} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "check: the Liberty has no cell $cell"
    }
    return [group_at $text $start]
}

# Greatest entry of the delay tables of each cell, in the Liberty's ns
proc check::greatest_delays {text cells} {
    set delays [dict create]
    foreach cell $cells {
        set body [cell_group $text $cell]
        set greatest ""
        foreach {-> values} [regexp -all -inline {cell_(?:rise|fall) \(dsm_delay\) \{\s*values \(([^;]*)\);} $body] {
            foreach value [regexp -all -inline {[^",\s\\]+} $values] {
                if {![string is double -strict $value] || $value != $value
                        || $value <= 0 || $value >= 1e300} {
                    error "check: $cell has the delay '$value'"
                }
                if {$greatest eq "" || $value > $greatest} { set greatest $value }
            }
        }
        if {$greatest ne ""} {
            dict set delays $cell $greatest
        }
    }
    return $delays
}

# Instances of the gate-level netlist as {kind name {pin net ...}}. A routed
# netlist escapes the bits of a bus, as \A[0], so the escape is dropped.
proc check::instances {text} {
    set found {}
    foreach {-> kind name pins} [regexp -all -inline {\n\s*(dsm_\w+)\s+(\w+)\s*\(([^;]*)\);} $text] {
        set connections {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $pins] {
            dict set connections $pin [string trimleft [string trim $net] \\]
        }
        lappend found [list $kind $name $connections]
    }
    if {![llength $found]} {
        error "check: the netlist has no dsm instance"
    }
    return $found
}

# Greatest sum of cell delays from an input port to each net, where a tie
# output starts at nothing. Every cell output must be driven once, and a loop
# fails.
proc check::arrivals {instances delays} {
    variable outputs
    set arrival [dict create]
    set pending $instances
    while {[llength $pending]} {
        set next {}
        foreach instance $pending {
            lassign $instance kind name connections
            set latest 0.0
            set ready 1
            dict for {pin net} $connections {
                if {$pin in $outputs || $net eq ""} { continue }
                if {[regexp {^(MR|MD)\[\d\]$} $net]} { continue }
                if {![dict exists $arrival $net]} { set ready 0; break }
                set latest [expr {max($latest, [dict get $arrival $net])}]
            }
            if {!$ready} {
                lappend next $instance
                continue
            }
            set delay [expr {[dict exists $delays $kind] ? [dict get $delays $kind] : 0.0}]
            dict for {pin net} $connections {
                if {$pin ni $outputs || $net eq ""} { continue }
                if {[dict exists $arrival $net]} {
                    error "check: net $net has two drivers"
                }
                dict set arrival $net [expr {$latest + $delay}]
            }
        }
        if {[llength $next] == [llength $pending]} {
            error "check: [llength $next] instances wait on nets that nothing drives or that close a loop"
        }
        set pending $next
    }
    return $arrival
}

# Greatest sum of cell delays from an input port to any net
proc check::longest_path {instances delays} {
    return [tcl::mathfunc::max {*}[dict values [arrivals $instances $delays]]]
}

# Input capacitance of each cell pin, keyed cell,pin
proc check::pin_capacitances {text cells} {
    set capacitances [dict create]
    foreach cell $cells {
        set body [cell_group $text $cell]
        foreach {-> pin attributes} [regexp -all -inline {pin \((\w+)\) \{([^\{\}]*)} $body] {
            if {![regexp {direction\s*:\s*input;} $attributes]} { continue }
            if {![regexp {\mcapacitance\s*:\s*([^;\s]+);} $attributes -> value]
                    || ![string is double -strict $value] || $value != $value || $value <= 0} {
                error "check: input $pin of $cell has no capacitance"
            }
            dict set capacitances $cell,$pin $value
        }
    }
    return $capacitances
}

# The net with the greatest input capacitance of cell pins, as {net sinks fF}.
# Of two equal nets the first in name order is given.
proc check::heaviest_net {instances capacitances} {
    variable outputs
    set loads [dict create]
    foreach instance $instances {
        lassign $instance kind name connections
        dict for {pin net} $connections {
            if {$pin in $outputs || $net eq ""} { continue }
            if {![dict exists $capacitances $kind,$pin]} {
                error "check: no capacitance for pin $pin of $kind"
            }
            dict update loads $net load {
                if {![info exists load]} { set load {0 0.0} }
                lassign $load count total
                set load [list [incr count] [expr {$total + [dict get $capacitances $kind,$pin]}]]
            }
        }
    }
    set heaviest ""
    foreach net [lsort [dict keys $loads]] {
        lassign [dict get $loads $net] count total
        if {$heaviest eq "" || $total > [lindex $heaviest 2]} {
            set heaviest [list $net $count $total]
        }
    }
    if {$heaviest eq ""} {
        error "check: the netlist has no loaded net"
    }
    return $heaviest
}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

# One line of the bench: MR MD PP3 PP2 PP1 PP0 A, in binary
proc check::parse_line {line} {
    if {[regexp {[xXzZ]} $line]} {
        error "check: X or Z in '$line'"
    }
    if {![regexp {^([01]{8}) ([01]{8}) ([01]{9}) ([01]{9}) ([01]{9}) ([01]{9}) ([01]{4})$} $line \
            -> mr md pp3 pp2 pp1 pp0 signs]} {
        error "check: garbled line '$line'"
    }
    set values {}
    foreach field [list $mr $md $pp0 $pp1 $pp2 $pp3 $signs] {
        lappend values [expr "0b$field"]
    }
    lassign $values mr md pp0 pp1 pp2 pp3 signs
    set a [lmap group {0 1 2 3} {expr {($signs >> $group) & 1}}]
    return [list $mr $md [list $pp0 $pp1 $pp2 $pp3] $a]
}

# Compares every line with the model and the weighted sum with MR x MD.
# Gives the count of pairs; any mismatch, short output or bad line fails.
proc check::compare {text expected} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^[01xXzZ]{8} }]
    set others [lsearch -all -inline -not -regexp [split $text \n] {^([01xXzZ]{8} |\s*$|\S*booth_tb\.v:\d+: \$finish called at )}]
    foreach line $others {
        error "check: unexpected line '$line'"
    }
    if {[llength $lines] < $expected} {
        error "check: [llength $lines] lines for $expected pairs"
    }
    if {[llength $lines] > $expected} {
        error "check: [llength $lines] lines for only $expected pairs"
    }
    set mismatches {}
    foreach line $lines {
        lassign [parse_line $line] mr md partials signs
        set model [booth::select $mr $md]
        set want_partials [lmap group $model {lindex $group 3}]
        set want_signs    [lmap group $model {lindex $group 0}]
        set product [booth::product $partials $signs]
        set exact   [expr {[booth::signed8 $mr] * [booth::signed8 $md]}]
        if {$partials ne $want_partials || $signs ne $want_signs || $product != $exact} {
            lappend mismatches [format "MR %02x MD %02x: %s" $mr $md $line]
        }
    }
    if {[llength $mismatches]} {
        error "check: [llength $mismatches] of $expected pairs differ from the model, first\
               [join [lrange $mismatches 0 4] {; }]"
    }
    return [llength $lines]
}

# -----------------------------------------------------------------------------
# Directed records
# -----------------------------------------------------------------------------

# Records: MR MD in hex, then the digits of groups 3 to 0, the partial
# products PP3 to PP0 and the sign bits A3 to A0 in binary, and the product.
proc check::directed {text} {
    set records {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^([0-9a-f]{2}) ([0-9a-f]{2}) ((?:[-+]?[012] ){4})([01]{9}) ([01]{9}) ([01]{9}) ([01]{9}) ([01]{4}) (-?\d+)$} \
                $line -> mr md digits pp3 pp2 pp1 pp0 signs product]} {
            error "check: garbled record '$line'"
        }
        scan $mr %x mr
        scan $md %x md
        lappend records [dict create mr $mr md $md digits [string trim $digits] \
            partials [list [expr "0b$pp0"] [expr "0b$pp1"] [expr "0b$pp2"] [expr "0b$pp3"]] \
            signs [lmap group {0 1 2 3} {expr {([expr "0b$signs"] >> $group) & 1}}] \
            product $product line [format "%08b %08b %s %s %s %s %s" $mr $md $pp3 $pp2 $pp1 $pp0 $signs]]
    }
    if {![llength $records]} {
        error "check: no directed record"
    }
    return $records
}

# Each directed record must appear in the bench output as it is written.
proc check::directed_in_output {records text} {
    set lines [split $text \n]
    set missing {}
    foreach record $records {
        if {[lsearch -exact $lines [dict get $record line]] < 0} {
            lappend missing [format "MR %02x MD %02x" [dict get $record mr] [dict get $record md]]
        }
    }
    if {[llength $missing]} {
        error "check: directed records not in the output: [join $missing {, }]"
    }
    return [llength $records]
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc check::simulate {netlist wait_ns folder {pairs ""}} {
    variable root
    variable bench
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "check: $tool is not on the PATH"
        }
    }
    file mkdir $folder
    set models [lsort [glob [file join $root cells * *.v]]]
    set binary [file join $folder booth.vvp]
    exec iverilog -gspecify -DWAIT_NS=$wait_ns -s booth_tb -o $binary \
        [file join $root $bench] $netlist {*}$models 2>@1
    set command [list vvp -n $binary]
    if {$pairs ne ""} {
        lappend command +pairs=$pairs
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "check: vvp failed: [string range $output 0 400]"
    }
    return $output
}

# Instances of a netlist, the kinds of cell among them and the typical Liberty
proc check::netlist_and_liberty {netlist_text} {
    variable root
    variable liberty
    set instances [instances $netlist_text]
    set cells     [lsort -unique [lmap instance $instances {lindex $instance 0}]]
    return [list $instances $cells [read_file [file join $root $liberty]]]
}

proc check::wait_ns {netlist_text} {
    lassign [netlist_and_liberty $netlist_text] instances cells text
    return [expr {int(ceil([longest_path $instances [greatest_delays $text $cells]]))}]
}

proc check::load_report {netlist_text} {
    lassign [netlist_and_liberty $netlist_text] instances cells text
    lassign [heaviest_net $instances [pin_capacitances $text $cells]] net count total
    return [format "heaviest net %s, %d cell inputs, %.5g fF of typical pin capacitance" $net $count $total]
}

proc check::main {{path ""}} {
    variable root
    variable netlist
    variable directed
    variable folder
    set started [clock milliseconds]
    if {$path eq ""} {
        set path [file join $root $netlist]
    }
    set text    [read_file $path]
    set wait    [wait_ns $text]
    puts "booth: [file tail $path], wait $wait ns a vector, the longest path of the greatest typical delays"
    puts "booth: [load_report $text]"

    set output  [simulate $path $wait [file join $root $folder [file rootname [file tail $path]]]]
    set count   [compare $output 65536]
    set records [directed [read_file [file join $root $directed]]]
    directed_in_output $records $output
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "booth: $count pairs run, every output bit and product as the model gives;\
          [llength $records] directed records found; $seconds s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh block/booth/check.tcl ?NETLIST?"
        exit 2
    }
    if {[catch {check::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
