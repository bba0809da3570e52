# =============================================================================
# mult.test  Booth multiplier model, tree, ties and Icarus check
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block mult netlist.tcl]
source [file join $root block mult check.tcl]
set cases [file join $root tests cases]
set runs  [file join $root build tests mult]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc directed_records {} {
    global cases
    return [mult_check::directed [read_text [file join $cases mult_directed.txt]]]
}

# One bench line of a pair as the model gives it
proc model_line {mr md} {
    return [format "%08b %08b %016b" $mr $md [mult::word $mr $md]]
}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

test mult-1.1 {the sign-extension constant has its ones at columns 8, 9, 11, 13 and 15} -body {
    format %016b [mult::constant]
} -result 1010101100000000

test mult-1.2 {the study's worked example gives 3888} -body {
    list [mult::product 0x48 0x36] [format %016b [mult::word 0x48 0x36]] \
        [mult::column_sum [mult::columns 0x48 0x36]]
} -result {3888 0000111100110000 3888}

test mult-1.3 {the columns are 9-bit partial products at 4^g, signs at 2g and the constant} -body {
    set columns [mult::columns]
    list [lmap terms $columns {llength $terms}] \
        [join [lmap terms [lindex $columns 8] {lindex $terms 0}]] \
        [join [lmap terms [lindex $columns 6] {lindex $terms 0}]]
} -result {{2 1 3 2 4 3 5 4 5 4 3 3 2 2 1 1} {!PP0[8] PP1[6] PP2[4] PP3[2] 1} {PP0[6] PP1[4] PP2[2] PP3[0] A[3]}}

test mult-1.4 {the columns sum to MR x MD for 2,000 pairs drawn with a fixed seed and the extremes} -body {
    expr {srand(9)}
    set pairs {}
    for {set draw 0} {$draw < 2000} {incr draw} {
        lappend pairs [list [expr {int(rand() * 256)}] [expr {int(rand() * 256)}]]
    }
    foreach mr {0x80 0xff 0x00 0x01 0x7f} {
        foreach md {0x80 0xff 0x00 0x01 0x7f} { lappend pairs [list $mr $md] }
    }
    set wrong {}
    foreach pair $pairs {
        lassign $pair mr md
        if {[mult::column_sum [mult::columns $mr $md]] != [mult::word $mr $md]} {
            lappend wrong [format "%02x %02x" $mr $md]
        }
    }
    set wrong
} -result {}

# -----------------------------------------------------------------------------
# Tree
# -----------------------------------------------------------------------------

test mult-2.1 {the Dadda targets fall below the tallest column, wherever it stands} -body {
    list [mult_netlist::targets {5 1 2}] [mult_netlist::targets {2 1 5}] \
        [mult_netlist::targets {7 3}] [mult_netlist::targets {3 10}] [mult_netlist::targets {2 1}]
} -result {{4 3 2} {4 3 2} {6 4 3 2} {9 6 4 3 2} {}}

proc stage_heights {} {
    set columns [mult_netlist::columns [mult_netlist::levels [mult_netlist::selection]]]
    set heights [list [lmap bits $columns {llength $bits}]]
    set number 0
    foreach target [mult_netlist::targets [lindex $heights 0]] {
        lassign [mult_netlist::stage $columns [incr number] $target] columns
        lappend heights [lmap bits $columns {llength $bits}]
    }
    return $heights
}

test mult-2.2 {each stage brings every column to its target and the last to two bits} -body {
    set heights [stage_heights]
    set over {}
    foreach row [lrange $heights 1 end] target {4 3 2} {
        foreach height $row {
            if {$height > $target} { lappend over "$height over $target" }
        }
    }
    list [llength $heights] [tcl::mathfunc::max {*}[lindex $heights end]] $over
} -result {4 2 {}}

test mult-2.3 {the stages have 1, 5 and 9 full adders and 3 half adders each} -body {
    set columns [mult_netlist::columns [mult_netlist::levels [mult_netlist::selection]]]
    lindex [mult_netlist::reduce $columns {4 3 2}] 2
} -result {{4 1 3} {3 5 3} {2 9 3}}

test mult-2.4 {a tree that stops at three bits fails and names the column} -body {
    set columns [mult_netlist::columns [mult_netlist::levels [mult_netlist::selection]]]
    mult_netlist::final_rows [lindex [mult_netlist::reduce $columns {4 3}] 0]
} -returnCodes error -result {mult: column 2 has 3 bits after the tree, more than the final adder takes}

test mult-2.5 {a column of three after the tree fails wherever it stands} -body {
    set two   {{a 0} {b 0}}
    set three {{c 0} {d 0} {e 0}}
    list [catch {mult_netlist::final_rows [list $two $three]} message] [join [lrange [split $message] 0 4]] \
         [catch {mult_netlist::final_rows [list $three $two]} message] [join [lrange [split $message] 0 4]]
} -result {1 {mult: column 1 has 3} 1 {mult: column 0 has 3}}

test mult-2.6 {a column one over its target takes a half adder, two over a full adder} -body {
    set five [list [lmap bit {a b c d e} {list $bit 0}]]
    set six  [list [lmap bit {a b c d e f} {list $bit 0}]]
    list [lrange [mult_netlist::stage $five 1 4] 2 3] [lrange [mult_netlist::stage $six 1 4] 2 3]
} -result {{0 1} {1 0}}

test mult-2.7 {an adder gives its latest bit to CI, in either order} -body {
    set first  [lindex [mult_netlist::full_adder u {{late 7} {early 1} {middle 3}} s c] 0]
    set second [lindex [mult_netlist::full_adder u {{early 1} {middle 3} {late 7}} s c] 0]
    set half   [lindex [mult_netlist::half_adder h {{late 5} {early 2}} s c] 0]
    list [regexp {\.CI\(late\)} $first] [regexp {\.CI\(late\)} $second] \
        [regexp {\.A\(early\), \.B\(@LO\), \.CI\(late\)} $half]
} -result {1 1 1}

test mult-2.8 {a top bit neither plain nor complemented fails} -body {
    netlist::selection 0 inverted
} -returnCodes error -result {netlist: the top bit is plain or complemented, not 'inverted'}

test mult-2.9 {the final adder ripples 16 columns, its top carry dropped} -body {
    set text [read_text [file join $root block mult mult.v]]
    set adders [regexp -all -inline -line {^\s*dsm_fa_2\s+adder\d+\s.*$} $text]
    list [llength $adders] [regexp {\.CI\(carry14\), \.S\(P\[15\]\), \.CO\(\)} [lindex $adders end]]
} -result {16 1}

# -----------------------------------------------------------------------------
# Generator inputs
# -----------------------------------------------------------------------------

# A Liberty of the cells the generator reads, with input capacitances as
# given and the top of the load index. Changes are {cell pin attribute value}
# where a value of "" leaves the attribute out and a pin of "" the cell.
proc probe_liberty {top changes} {
    set cells {
        dsm_inv_2   {A {input 4.4} Y {output 100}}
        dsm_buf_4   {A {input 3.0} Y {output 100}}
        dsm_xnor2_2 {A {input 13.6} B {input 10.0} Y {output 100}}
        dsm_xor2_2  {A {input 4.1} B {input 2.5} Y {output 100}}
        dsm_and2_2  {A {input 3.6} B {input 2.6} Y {output 100}}
        dsm_tie_1   {HI {output ""} LO {output ""}}
        dsm_fa_2    {A {input 13.6} B {input 10.0} CI {input 4.5} S {output 100} CO {output 100}}
    }
    foreach change $changes {
        lassign $change cell pin attribute value
        if {$pin eq ""} {
            dict unset cells $cell
        } elseif {$attribute eq ""} {
            dict unset cells $cell $pin
        } else {
            dict set cells $cell $pin [lreplace [dict get $cells $cell $pin] 1 1 $value]
        }
    }
    set text "library (probe) {\n  lu_table_template (dsm_delay) {\n    index_1 (\"1.0, 2.0\");\n"
    append text "    index_2 (\"2.5, $top\");\n  }\n"
    dict for {cell pins} $cells {
        append text "  cell ($cell) {\n"
        dict for {pin entry} $pins {
            lassign $entry direction value
            append text "    pin ($pin) {\n      direction : $direction;\n"
            set attribute [expr {$direction eq "input" ? "capacitance" : "max_capacitance"}]
            if {$value ne ""} { append text "      $attribute : $value;\n" }
            append text "    }\n"
        }
        append text "  }\n"
    }
    return "$text}\n"
}

# Tie fan-out of the figures, loads to 0.01 fF
proc fanout {figures} {
    lmap tie [dict get $figures ties] {
        dict map {level load} $tie { format "%d %.2f" {*}$load }
    }
}

# Builds on a probe Liberty under build/tests and puts the committed path back
proc build_on {text} {
    global runs
    set saved $mult_netlist::liberty
    set path [write_text [file join $runs probe.lib] $text]
    set mult_netlist::liberty [string range $path [string length $mult_netlist::root]+1 end]
    set status [catch {mult_netlist::build} result]
    set mult_netlist::liberty $saved
    return -code $status $result
}

test mult-3.1 {the generator builds on a probe Liberty} -body {
    lassign [build_on [probe_liberty 124.51 {}]] text figures
    list [regexp {module mult \(} $text] [dict get $figures stages]
} -result {1 {{4 1 3} {3 5 3} {2 9 3}}}

test mult-3.2 {a missing Liberty fails and is named} -body {
    set saved $mult_netlist::liberty
    set mult_netlist::liberty build/tests/mult/nokit.lib
    set status [catch {mult_netlist::build} message]
    set mult_netlist::liberty $saved
    list $status $message
} -result {1 {mult: no file build/tests/mult/nokit.lib, the typical Liberty}}

test mult-3.3 {a Liberty without dsm_fa_2 fails and names the file and the cell} -body {
    build_on [probe_liberty 124.51 {{dsm_fa_2 "" "" ""}}]
} -returnCodes error -result {mult: build/tests/mult/probe.lib has no cell dsm_fa_2}

test mult-3.4 {a dsm_fa_2 without pin CI fails} -body {
    build_on [probe_liberty 124.51 {{dsm_fa_2 CI "" ""}}]
} -returnCodes error -result {mult: cell dsm_fa_2 of build/tests/mult/probe.lib has no pin CI}

test mult-3.5 {a garbled input capacitance fails} -body {
    build_on [probe_liberty 124.51 {{dsm_fa_2 B capacitance 9.x}}]
} -returnCodes error -result {mult: capacitance of dsm_fa_2 pin B in build/tests/mult/probe.lib is '9.x'}

test mult-3.6 {an input without capacitance fails} -body {
    build_on [probe_liberty 124.51 {{dsm_fa_2 A capacitance ""}}]
} -returnCodes error -result {mult: input A of dsm_fa_2 in build/tests/mult/probe.lib has no capacitance}

test mult-3.7 {a tie without its LO pin fails} -body {
    build_on [probe_liberty 124.51 {{dsm_tie_1 LO "" ""}}]
} -returnCodes error -result {mult: cell dsm_tie_1 of build/tests/mult/probe.lib has no pin LO}

test mult-3.8 {a garbled top of the load index fails} -body {
    build_on [probe_liberty 12x.5 {}]
} -returnCodes error -result {mult: the top of the load index in build/tests/mult/probe.lib is '12x.5'}

test mult-3.9 {a Liberty cut short in a cell fails} -body {
    set text [probe_liberty 124.51 {}]
    build_on [string range $text 0 [string first "pin (CI)" $text]]
} -returnCodes error -result {mult: the group of dsm_fa_2 in build/tests/mult/probe.lib is not closed}

# -----------------------------------------------------------------------------
# Tie fan-out
# -----------------------------------------------------------------------------

test mult-4.1 {inputs that reach the limit exactly share one tie output} -body {
    mult_netlist::tie_outputs {40.0 40.0 44.51} 124.51
} -result {0 0 0}

test mult-4.2 {inputs just past the limit take a second tie output} -body {
    mult_netlist::tie_outputs {40.0 40.0 44.52} 124.51
} -result {0 0 1}

test mult-4.3 {one input past the limit on its own fails} -body {
    mult_netlist::tie_outputs {40.0 124.52} 124.51
} -returnCodes error -result {mult: one input of 124.52 fF is past the tie limit of 124.51 fF}

# The index top of 124.51 fF holds 1.5 x 29.983 fF of wire, so 79.536 fF of pins.
test mult-4.4 {the tie limit is the lesser of its max_capacitance and the index's pins, in either order} -body {
    list [mult_netlist::tie_limit [probe_liberty 124.51 {{dsm_tie_1 LO max_capacitance 70.0}}] LO] \
         [format %.3f [mult_netlist::tie_limit [probe_liberty 124.51 {{dsm_tie_1 LO max_capacitance 90.0}}] LO]] \
         [format %.3f [mult_netlist::tie_limit [probe_liberty 124.51 {}] HI]]
} -result {70.0 79.536 79.536}

test mult-4.7 {an index top inside the wire allowance fails} -body {
    mult_netlist::tie_limit [probe_liberty 25.0 {}] HI
} -returnCodes error -result {mult: the load index top leaves no pin load past the wire allowance}

# The low sinks of the probe: the MR[-1] XNOR on B (10.0), nine half adders
# on B (10.0), the first final adder on CI (4.5) and two more on B, in that
# order. The high sinks are five adders on A (13.6).
test mult-4.5 {the low inputs just inside the limit take one tie} -body {
    lassign [build_on [probe_liberty [expr {124.501 + [mult_netlist::wire_allowance]}] {}]] text figures
    list [regexp -all {dsm_tie_1 } $text] [fanout $figures]
} -result {1 {{HI {5 68.00} LO {13 124.50}}}}

test mult-4.6 {the low inputs just past the limit take two ties} -body {
    lassign [build_on [probe_liberty [expr {124.49 + [mult_netlist::wire_allowance]}] {}]] text figures
    list [regexp -all {dsm_tie_1 } $text] [fanout $figures]
} -result {2 {{HI {5 68.00} LO {12 114.50}} {LO {1 10.00}}}}

# -----------------------------------------------------------------------------
# Directed records
# -----------------------------------------------------------------------------

test mult-5.1 {the model gives every directed record} -body {
    set wrong {}
    foreach record [directed_records] {
        set mr [dict get $record mr]
        set md [dict get $record md]
        if {[model_line $mr $md] ne [dict get $record line]
                || [booth::signed8 $mr] != [dict get $record multiplier]
                || [booth::signed8 $md] != [dict get $record multiplicand]
                || [mult::product $mr $md] != [dict get $record product]} {
            lappend wrong [format "%02x %02x" $mr $md]
        }
    }
    set wrong
} -result {}

test mult-5.2 {the records hold the worked example and every pair of the extremes} -body {
    set records [directed_records]
    set pairs [lmap record $records {list [dict get $record multiplier] [dict get $record multiplicand]}]
    set missing {}
    foreach mr {-128 -1 0 1 127} {
        foreach md {-128 -1 0 1 127} {
            if {[list $mr $md] ni $pairs} { lappend missing "$mr $md" }
        }
    }
    list [llength $records] [lindex $pairs 0] [dict get [lindex $records 0] product] $missing
} -result {26 {72 54} 3888 {}}

test mult-5.3 {a garbled directed record fails} -body {
    mult_check::directed "48 36 72 54 3888 000011110011000\n"
} -returnCodes error -result {mult: garbled record '48 36 72 54 3888 000011110011000'}

test mult-5.4 {a file with no record fails} -body {
    mult_check::directed "# only a comment\n"
} -returnCodes error -result {mult: no directed record}

test mult-5.8 {an output without one of the records fails and names it} -body {
    set records [lrange [directed_records] 0 1]
    mult_check::directed_in_output $records "[dict get [lindex $records 0] line]\n"
} -returnCodes error -match glob -result {mult: directed records not in the output: MR * MD *}

# The product bits come from a small Icarus run of the generated netlist with
# the cells' Verilog models, as the check runs every pair.
proc directed_run {netlist folder} {
    set records [directed_records]
    set wait [mult_check::wait_ns [read_text $netlist]]
    set pairs [mult_check::pairs_file $records [file join $folder pairs.txt]]
    set output [mult_check::simulate $netlist $wait $folder $pairs]
    return [list [mult_check::compare $output [llength $records]] [mult_check::directed_in_output $records $output]]
}

# The netlist of the block flow keeps every instance, adds taps and fillers,
# and may write the bits of an inner vector as escaped names
proc routed_form {text} {
    set extra "    dsm_tap_1 PHY_EDGE_ROW_0_Left_21 ();\n    dsm_fill_1 FILLER_0_10 ();\n"
    append extra "    dsm_tap_1 TAP_TAPCELL_ROW_1_22 ();\n    dsm_fill_1 FILLER_1_3 ();\n"
    set text [string map [list "\nendmodule" "\n$extra\nendmodule"] $text]
    foreach {line top name} [regexp -all -inline -line {^\s*wire \[(\d+):0\]\s+(\w+);$} $text] {
        set wires {}
        for {set bit 0} {$bit <= $top} {incr bit} {
            lappend wires "    wire \\$name\[$bit\] ;"
            set text [string map [list "($name\[$bit\])" "(\\$name\[$bit\] )"] $text]
        }
        set text [string map [list $line [join $wires \n]] $text]
    }
    return $text
}

test mult-5.5 {the netlist gives the product bits of every directed record in Icarus} -body {
    directed_run [file join $root block mult mult.v] [file join $runs clean]
} -result {26 26}

test mult-5.6 {the netlist with taps, fillers and escaped vector bits runs unchanged} -body {
    set text [routed_form [read_text [file join $root block mult mult.v]]]
    set netlist [write_text [file join $runs routed 6_final.v] $text]
    list [regexp -all {dsm_(tap|fill)_1 } $text] [regexp -all -line {^\s*wire \\} $text] \
        [directed_run $netlist [file join $runs routed]]
} -result {4 36 {26 26}}

test mult-5.7 {the netlist with the sum and carry of a tree adder swapped fails} -body {
    set text [read_text [file join $root block mult mult.v]]
    set swapped [string map {
        ".S(stage3_column8_sum0), .CO(stage3_column8_carry0)"
        ".S(stage3_column8_carry0), .CO(stage3_column8_sum0)"
    } $text]
    if {$swapped eq $text} { error "the fault found no adder to change" }
    set netlist [write_text [file join $runs swapped mult.v] $swapped]
    directed_run $netlist [file join $runs swapped]
} -returnCodes error -match glob -result {mult: * of 26 pairs differ from MR x MD*}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

set good "[model_line 0x48 0x36]\n[model_line 0x7f 0x80]\n"

test mult-6.1 {two correct lines pass} -body {
    mult_check::compare $good 2
} -result 2

test mult-6.2 {a line with a wrong bit fails} -body {
    set line [model_line 0x48 0x36]
    set flipped [string replace $line end end [expr {1 - [string index $line end]}]]
    mult_check::compare "$flipped\n[model_line 0x7f 0x80]\n" 2
} -returnCodes error -match glob -result {mult: 1 of 2 pairs differ from MR x MD, first MR 48 MD 36*}

test mult-6.3 {a line with X fails} -body {
    set line [string replace [model_line 0x48 0x36] 20 20 x]
    mult_check::compare "$line\n[model_line 0x7f 0x80]\n" 2
} -returnCodes error -match glob -result {mult: X or Z in*}

test mult-6.4 {a line with Z fails} -body {
    set line [string replace [model_line 0x48 0x36] 0 0 z]
    mult_check::compare "$line\n[model_line 0x7f 0x80]\n" 2
} -returnCodes error -match glob -result {mult: X or Z in*}

test mult-6.5 {a garbled line fails} -body {
    set line [string range [model_line 0x48 0x36] 0 end-1]
    mult_check::compare "$line\n[model_line 0x7f 0x80]\n" 2
} -returnCodes error -match glob -result {mult: garbled line*}

test mult-6.6 {an output one line short fails} -body {
    mult_check::compare "[model_line 0x48 0x36]\n" 2
} -returnCodes error -result {mult: 1 lines for 2 pairs}

test mult-6.7 {an output one line extra fails} -body {
    mult_check::compare $good 1
} -returnCodes error -result {mult: 2 lines for only 1 pairs}

test mult-6.8 {a line that is no vector fails} -body {
    mult_check::compare "${good}ERROR: timing violation\n" 2
} -returnCodes error -match glob -result {mult: unexpected line*}

test mult-6.9 {the bench's finish line passes} -body {
    mult_check::compare "${good}block/mult/mult_tb.v:49: \$finish called at 85049 (1ps)\n" 2
} -result 2

# -----------------------------------------------------------------------------
# Wait and check inputs
# -----------------------------------------------------------------------------

# Bit 0 of group 0 goes straight to the final adder and along its 16 carries;
# bit 1 comes later from the longest selection path and rides 15 carries.
test mult-7.1 {the wait of mult.v follows its longest path of typical delays} -body {
    set delays [check::greatest_delays [read_text [file join $root lib dsm_tt_025C_0v50.lib]] \
        {dsm_inv_2 dsm_xor2_2 dsm_xnor2_2 dsm_and2_2 dsm_buf_4 dsm_fa_2}]
    dict with delays {
        set bit0 [expr {$dsm_xnor2_2 + $dsm_inv_2 + $dsm_buf_4 + $dsm_and2_2 + $dsm_xor2_2 + 16 * $dsm_fa_2}]
        set bit1 [expr {$dsm_xor2_2 + 2 * $dsm_and2_2 + $dsm_buf_4 + 2 * $dsm_xnor2_2 + 15 * $dsm_fa_2}]
    }
    expr {[mult_check::wait_ns [read_text [file join $root block mult mult.v]]] == int(ceil(max($bit0, $bit1)))}
} -result 1

test mult-7.2 {taps and fillers leave the wait and the heaviest net as they are} -body {
    set text [read_text [file join $root block mult mult.v]]
    list [expr {[mult_check::wait_ns [routed_form $text]] == [mult_check::wait_ns $text]}] \
         [expr {[mult_check::load_report [routed_form $text]] eq [mult_check::load_report $text]}]
} -result {1 1}

set stranger "    dsm_nocell_1 u1 (.A(MR\[0\]), .Y(P\[0\]));\n"

test mult-7.3 {a cell without a Verilog model fails and names the file and the cell} -body {
    mult_check::models "\n$stranger"
} -returnCodes error -result {mult: no file cells/dsm_nocell_1/dsm_nocell_1.v, the Verilog model of dsm_nocell_1}

test mult-7.4 {a cell missing from the Liberty fails and names the file and the cell} -body {
    mult_check::wait_ns "\n$stranger"
} -returnCodes error -result {mult: lib/dsm_tt_025C_0v50.lib has no cell dsm_nocell_1}

test mult-7.5 {a cell with inputs but no delay table fails} -body {
    set instances {{dsm_fa_2 u1 {A MR[0] B MR[1] CI MR[2] S n1 CO n2}}}
    mult_check::delays $instances dsm_fa_2 "library (probe) {\n  cell (dsm_fa_2) {\n  }\n}\n"
} -returnCodes error -result {mult: lib/dsm_tt_025C_0v50.lib has no delay table for dsm_fa_2}

test mult-7.6 {the check without its Liberty fails and names the file} -body {
    set saved $mult_check::liberty
    set mult_check::liberty build/tests/mult/nokit.lib
    set status [catch {mult_check::wait_ns [read_text [file join $root block mult mult.v]]} message]
    set mult_check::liberty $saved
    list $status $message
} -result {1 {mult: no file build/tests/mult/nokit.lib}}

test mult-7.7 {the check of a missing netlist fails} -body {
    mult_check::main [file join $runs none.v]
} -returnCodes error -match glob -result {mult: no file */build/tests/mult/none.v}

# -----------------------------------------------------------------------------
# Committed netlist
# -----------------------------------------------------------------------------

test mult-8.1 {the committed netlist is the one its generator writes} -body {
    expr {[mult_netlist::text] eq [read_text [file join $root block mult mult.v]]}
} -result 1

test mult-8.2 {booth.v is still the one its generator writes} -body {
    expr {[netlist::text] eq [read_text [file join $root block booth booth.v]]}
} -result 1

cleanupTests
