# =============================================================================
# check.tcl  Booth multiplier in Icarus against the reference model
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] booth check.tcl]
source [file join $here model.tcl]
unset here

namespace eval mult_check {
    variable root     [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable netlist  block/mult/mult.v
    variable bench    block/mult/mult_tb.v
    variable liberty  lib/dsm_tt_025C_0v50.lib
    variable directed tests/cases/mult_directed.txt
    variable folder   build/mult
    variable pairs    65536
}

# A file of the project by its path from the root, or any other path
proc mult_check::read_file {path} {
    variable root
    set full [file join $root $path]
    if {![file readable $full]} {
        error "mult: no file $path"
    }
    set channel [open $full]
    set text [read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Netlist and Liberty
# -----------------------------------------------------------------------------

# Instances, their kinds of cell and the typical Liberty's text. Every kind
# must have its cell group in the Liberty.
proc mult_check::netlist_and_liberty {netlist_text} {
    variable liberty
    set instances [check::instances $netlist_text]
    set cells     [lsort -unique [lmap instance $instances {lindex $instance 0}]]
    set text      [read_file $liberty]
    foreach cell $cells {
        if {[string first "cell ($cell)" $text] < 0} {
            error "mult: $liberty has no cell $cell"
        }
    }
    return [list $instances $cells $text]
}

# Greatest delays by cell. A cell that the netlist drives through an input
# must have delay tables, or the wait would leave it out.
proc mult_check::delays {instances cells text} {
    variable liberty
    set delays [check::greatest_delays $text $cells]
    foreach instance $instances {
        lassign $instance kind name connections
        set driven [dict filter $connections script {pin net} {
            expr {$pin ni $check::outputs && $net ne ""}
        }]
        if {[dict size $driven] && ![dict exists $delays $kind]} {
            error "mult: $liberty has no delay table for $kind"
        }
    }
    return $delays
}

proc mult_check::wait_ns {netlist_text} {
    lassign [netlist_and_liberty $netlist_text] instances cells text
    set path [check::longest_path $instances [delays $instances $cells $text]]
    return [expr {int(ceil($path))}]
}

proc mult_check::load_report {netlist_text} {
    lassign [netlist_and_liberty $netlist_text] instances cells text
    lassign [check::heaviest_net $instances [check::pin_capacitances $text $cells]] net count total
    return [format "heaviest net %s, %d cell inputs, %.5g fF of typical pin capacitance" $net $count $total]
}

# The Verilog model of every kind of cell in the netlist
proc mult_check::models {netlist_text} {
    variable root
    set models {}
    foreach cell [lsort -unique [lmap instance [check::instances $netlist_text] {lindex $instance 0}]] {
        set path cells/$cell/$cell.v
        if {![file readable [file join $root $path]]} {
            error "mult: no file $path, the Verilog model of $cell"
        }
        lappend models [file join $root $path]
    }
    return $models
}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

# One line of the bench: MR MD P, in binary
proc mult_check::parse_line {line} {
    if {[regexp {[xXzZ]} $line]} {
        error "mult: X or Z in '$line'"
    }
    if {![regexp {^([01]{8}) ([01]{8}) ([01]{16})$} $line -> mr md p]} {
        error "mult: garbled line '$line'"
    }
    return [list [expr "0b$mr"] [expr "0b$md"] [expr "0b$p"]]
}

# Compares every line with MR x MD. Gives the count of pairs; any mismatch,
# line short or extra, or line that is no vector fails.
proc mult_check::compare {text expected} {
    set lines   [split $text \n]
    set vectors [lsearch -all -inline -regexp $lines {^[01xXzZ]{8} }]
    set known   {^([01xXzZ]{8} |\s*$|\S*mult_tb\.v:\d+: \$finish called at )}
    foreach line [lsearch -all -inline -not -regexp $lines $known] {
        error "mult: unexpected line '$line'"
    }
    if {[llength $vectors] < $expected} {
        error "mult: [llength $vectors] lines for $expected pairs"
    }
    if {[llength $vectors] > $expected} {
        error "mult: [llength $vectors] lines for only $expected pairs"
    }
    set mismatches {}
    foreach line $vectors {
        lassign [parse_line $line] mr md p
        if {$p != [mult::word $mr $md]} {
            lappend mismatches [format "MR %02x MD %02x: %s" $mr $md $line]
        }
    }
    if {[llength $mismatches]} {
        error "mult: [llength $mismatches] of $expected pairs differ from MR x MD, first\
               [join [lrange $mismatches 0 4] {; }]"
    }
    return [llength $vectors]
}

# -----------------------------------------------------------------------------
# Directed records
# -----------------------------------------------------------------------------

# Records: MR MD in hex, MR and MD as signed numbers, MR x MD, P in binary
proc mult_check::directed {text} {
    set records {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^([0-9a-f]{2}) ([0-9a-f]{2}) (-?\d+) (-?\d+) (-?\d+) ([01]{16})$} $line \
                -> mr md multiplier multiplicand product p]} {
            error "mult: garbled record '$line'"
        }
        scan $mr %x mr
        scan $md %x md
        lappend records [dict create mr $mr md $md multiplier $multiplier multiplicand $multiplicand \
            product $product line [format "%08b %08b %s" $mr $md $p]]
    }
    if {![llength $records]} {
        error "mult: no directed record"
    }
    return $records
}

# Each directed record must appear in the bench output as it is written
proc mult_check::directed_in_output {records text} {
    if {[catch {check::directed_in_output $records $text} result]} {
        error [regsub {^check: } $result "mult: "]
    }
    return $result
}

# The hex pairs of the records, one a line, for the bench's +pairs
proc mult_check::pairs_file {records path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach record $records {
        puts $channel [format "%02x %02x" [dict get $record mr] [dict get $record md]]
    }
    close $channel
    return $path
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc mult_check::simulate {netlist wait_ns folder {pairs ""}} {
    variable root
    variable bench
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "mult: $tool is not on the PATH"
        }
    }
    set channel [open $netlist]
    set models [models [read $channel]]
    close $channel
    file mkdir $folder
    set binary [file join $folder mult.vvp]
    if {[catch {exec iverilog -gspecify -DWAIT_NS=$wait_ns -s mult_tb -o $binary \
            [file join $root $bench] $netlist {*}$models 2>@1} output]} {
        error "mult: iverilog failed: [string range $output 0 400]"
    }
    set command [list vvp -n $binary]
    if {$pairs ne ""} {
        lappend command +pairs=$pairs
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "mult: vvp failed: [string range $output 0 400]"
    }
    return $output
}

proc mult_check::main {{path ""}} {
    variable root
    variable netlist
    variable directed
    variable folder
    variable pairs
    set started [clock milliseconds]
    if {$path eq ""} {
        set path [file join $root $netlist]
    }
    set path [file normalize $path]
    set text [read_file $path]
    set wait [wait_ns $text]
    puts "mult: [file tail $path], wait $wait ns a vector, the longest path of the greatest typical delays"
    puts "mult: [load_report $text]"

    # every pair
    set run    [file join $root $folder [file rootname [file tail $path]]]
    set output [simulate $path $wait $run]
    set count  [compare $output $pairs]

    # directed records, run on their own
    set records [directed [read_file $directed]]
    set output  [simulate $path $wait $run [pairs_file $records [file join $run pairs.txt]]]
    compare $output [llength $records]
    directed_in_output $records $output

    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "mult: $count pairs run, every product as MR x MD gives;\
          [llength $records] directed records run and found; $seconds s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh block/mult/check.tcl ?NETLIST?"
        exit 2
    }
    if {[catch {mult_check::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
