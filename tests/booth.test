# =============================================================================
# booth.test  Booth model, wait and comparison against Icarus
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block booth check.tcl]
set cases [file join $root tests cases]
set runs  [file join $root build tests booth]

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

# One bench line of a pair as the model gives it
proc model_line {mr md} {
    set groups [booth::select $mr $md]
    set words [lmap group [lreverse $groups] {format %09b [lindex $group 3]}]
    set signs [join [lmap group [lreverse $groups] {lindex $group 0}] ""]
    return [format "%08b %08b %s %s" $mr $md [join $words] $signs]
}

# -----------------------------------------------------------------------------
# Encoding table
# -----------------------------------------------------------------------------

# Rows of the architecture, section 9.1, as digits: MR[i+1] MR[i] MR[i-1]
set table {
    000 0  001 1  010 1  011 2  100 -2  101 -1  110 -1  111 0
}

test booth-1.1 {every row of the encoding table gives its digit in group 0 and group 2} -body {
    set wrong {}
    foreach {row digit} $table {
        lassign [split $row ""] high middle low
        # group 0 reads MR[1] MR[0] and MR[-1] = 0, so rows with MR[-1] = 1 go to group 2
        set mr [expr {$high << 5 | $middle << 4 | $low << 3}]
        set got [booth::digit {*}[booth::encode $mr 4]]
        if {$got != $digit} { lappend wrong "$row gave $got" }
    }
    set wrong
} -result {}

test booth-1.2 {the sign bit is MR[i+1] in every row} -body {
    lmap {row digit} $table {
        lassign [split $row ""] high middle low
        lindex [booth::encode [expr {$high << 3 | $middle << 2 | $low << 1}] 2] 0
    }
} -result {0 0 0 0 1 1 1 1}

test booth-1.3 {group 0 takes MR[-1] as 0} -body {
    list [booth::encode 0x01 0] [booth::encode 0x02 0] [booth::encode 0x03 0]
} -result {{0 1 0} {1 0 1} {1 1 0}}

test booth-1.4 {the study's worked example has digits 0, -2, +1, +1 and product 3888} -body {
    set groups [booth::select 0x48 0x36]
    list [lmap group $groups {booth::digit {*}[lrange $group 0 2]}] \
        [booth::product [lmap group $groups {lindex $group 3}] [lmap group $groups {lindex $group 0}]]
} -result {{0 -2 1 1} 3888}

# -----------------------------------------------------------------------------
# Extremes of hazard H3
# -----------------------------------------------------------------------------

test booth-2.1 {MD = 127 under +2 gives 254, which needs the ninth bit} -body {
    set word [booth::partial 0x7f 0 0 1]
    list [format %09b $word] [booth::term $word 0]
} -result {011111110 254}

test booth-2.2 {MD = 127 under -2 gives -254} -body {
    set word [booth::partial 0x7f 1 0 1]
    list [format %09b $word] [booth::term $word 1]
} -result {100000001 -254}

test booth-2.3 {MD = -128 under +2 gives -256} -body {
    set word [booth::partial 0x80 0 0 1]
    list [format %09b $word] [booth::term $word 0]
} -result {100000000 -256}

test booth-2.4 {MD = -128 under -2 gives 256 with the sign bit} -body {
    set word [booth::partial 0x80 1 0 1]
    list [format %09b $word] [booth::term $word 1]
} -result {011111111 256}

test booth-2.5 {the digit 0 of row 111 is all ones and a sign bit} -body {
    set word [booth::partial 0x7f 1 0 0]
    list [format %09b $word] [booth::term $word 1]
} -result {111111111 0}

test booth-2.6 {partial products and sign bits of unequal length fail} -body {
    booth::product {0 0 0} {0 0 0 0}
} -returnCodes error -result {booth: 3 partial products for 4 sign bits}

# -----------------------------------------------------------------------------
# Directed records
# -----------------------------------------------------------------------------

test booth-3.1 {the model gives every directed record} -body {
    set wrong {}
    foreach record [check::directed [read_text [file join $cases booth_directed.txt]]] {
        set mr [dict get $record mr]
        set md [dict get $record md]
        set groups [booth::select $mr $md]
        set digits [lmap group [lreverse $groups] {format %+d [booth::digit {*}[lrange $group 0 2]]}]
        if {[model_line $mr $md] ne [dict get $record line]
                || [join $digits] ne [dict get $record digits]
                || [booth::signed8 $mr] * [booth::signed8 $md] != [dict get $record product]} {
            lappend wrong [format "%02x %02x" $mr $md]
        }
    }
    set wrong
} -result {}

test booth-3.2 {a garbled directed record fails} -body {
    check::directed "48 36 +1 +1 -2 +0 000110110 000110110 110010011 00000000 0010 3888\n"
} -returnCodes error -match glob -result {check: garbled record*}

test booth-3.3 {a file with no record fails} -body {
    check::directed "# only a comment\n"
} -returnCodes error -result {check: no directed record}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

set good "[model_line 0x48 0x36]\n[model_line 0x7f 0x80]\n"

test booth-4.1 {two correct lines pass} -body {
    check::compare $good 2
} -result 2

test booth-4.2 {a line with a wrong bit fails} -body {
    set line [model_line 0x48 0x36]
    set flipped [string replace $line end end [expr {1 - [string index $line end]}]]
    check::compare "$flipped\n[model_line 0x7f 0x80]\n" 2
} -returnCodes error -match glob -result {check: 1 of 2 pairs differ from the model*}

test booth-4.3 {a line with X fails} -body {
    set line [string replace [model_line 0x48 0x36] 20 20 x]
    check::compare "$line\n[model_line 0x7f 0x80]\n" 2
} -returnCodes error -match glob -result {check: X or Z in*}

test booth-4.4 {a line with Z fails} -body {
    set line [string replace [model_line 0x48 0x36] 0 0 z]
    check::compare "$line\n[model_line 0x7f 0x80]\n" 2
} -returnCodes error -match glob -result {check: X or Z in*}

test booth-4.5 {a garbled line fails} -body {
    set line [string range [model_line 0x48 0x36] 0 end-1]
    check::compare "$line\n[model_line 0x7f 0x80]\n" 2
} -returnCodes error -match glob -result {check: garbled line*}

test booth-4.6 {an output short of a line fails} -body {
    check::compare "[model_line 0x48 0x36]\n" 2
} -returnCodes error -result {check: 1 lines for 2 pairs}

test booth-4.7 {an output with a line too many fails} -body {
    check::compare $good 1
} -returnCodes error -result {check: 2 lines for only 1 pairs}

test booth-4.8 {a line that is no vector fails} -body {
    check::compare "${good}ERROR: timing violation\n" 2
} -returnCodes error -match glob -result {check: unexpected line*}

# Partial products that match the model in all but the sum still fail: the
# weighted sum is compared with MR x MD on its own.
test booth-4.9 {outputs whose weighted sum is not MR x MD fail} -body {
    set saved [info body booth::select]
    proc booth::select {mr md} {
        return {{0 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 1}}
    }
    set line [format "%08b %08b 000000001 000000000 000000000 000000000 0000" 0x48 0x36]
    set status [catch {check::compare "$line\n" 1} message]
    proc booth::select {mr md} $saved
    list $status [string match {check: 1 of 1 pairs differ*} $message]
} -result {1 1}

# -----------------------------------------------------------------------------
# Wait per vector
# -----------------------------------------------------------------------------

proc liberty_text {cells} {
    set text "library (probe) {\n"
    dict for {cell rows} $cells {
        append text "  cell ($cell) {\n    pin (Y) {\n      timing () {\n"
        append text "        cell_rise (dsm_delay) {\n          values ( \"[lindex $rows 0]\" );\n        }\n"
        append text "        cell_fall (dsm_delay) {\n          values ( \"[lindex $rows 1]\" );\n        }\n"
        append text "      }\n    }\n  }\n"
    }
    return "$text}\n"
}

test booth-5.1 {the greatest delay of a cell is taken, rise greater} -body {
    check::greatest_delays [liberty_text {dsm_inv_2 {{1.0, 9.5} {2.0, 3.0}}}] dsm_inv_2
} -result {dsm_inv_2 9.5}

test booth-5.2 {the greatest delay of a cell is taken, fall greater} -body {
    check::greatest_delays [liberty_text {dsm_inv_2 {{1.0, 3.0} {9.5, 2.0}}}] dsm_inv_2
} -result {dsm_inv_2 9.5}

test booth-5.3 {a cell missing from the Liberty fails} -body {
    check::greatest_delays [liberty_text {dsm_inv_2 {{1.0} {2.0}}}] dsm_and2_2
} -returnCodes error -result {check: the Liberty has no cell dsm_and2_2}

test booth-5.4 {a delay that is no number fails} -body {
    check::greatest_delays [liberty_text {dsm_inv_2 {{1.0, nan} {2.0}}}] dsm_inv_2
} -returnCodes error -result {check: dsm_inv_2 has the delay 'nan'}

set chain {
    {dsm_inv_2 u1 {A MR[0] Y n1}}
    {dsm_inv_2 u2 {A n1 Y n2}}
    {dsm_and2_2 u3 {A n2 B MD[0] Y n3}}
}

test booth-5.5 {the longest path sums the delays of its cells} -body {
    check::longest_path $chain {dsm_inv_2 2.0 dsm_and2_2 5.0}
} -result 9.0

test booth-5.6 {of two paths the longer counts, in either order} -body {
    set long  {{dsm_inv_2 a1 {A MR[0] Y p1}} {dsm_inv_2 a2 {A p1 Y p2}} {dsm_inv_2 a3 {A p2 Y p3}}}
    set short {{dsm_and2_2 b1 {A MR[1] B MD[1] Y q1}}}
    list [check::longest_path [concat $long $short] {dsm_inv_2 1.0 dsm_and2_2 2.5}] \
         [check::longest_path [concat $short $long] {dsm_inv_2 1.0 dsm_and2_2 2.5}] \
         [check::longest_path [concat $short $long] {dsm_inv_2 1.0 dsm_and2_2 3.5}]
} -result {3.0 3.0 3.5}

test booth-5.7 {a loop fails} -body {
    check::longest_path {{dsm_inv_2 u1 {A n2 Y n1}} {dsm_inv_2 u2 {A n1 Y n2}}} {dsm_inv_2 1.0}
} -returnCodes error -match glob -result {check: 2 instances wait on nets*}

test booth-5.8 {an input that nothing drives fails} -body {
    check::longest_path {{dsm_inv_2 u1 {A floating Y n1}}} {dsm_inv_2 1.0}
} -returnCodes error -match glob -result {check: 1 instances wait on nets*}

test booth-5.9 {a net with two drivers fails} -body {
    check::longest_path {{dsm_inv_2 u1 {A MR[0] Y n1}} {dsm_inv_2 u2 {A MR[1] Y n1}}} {dsm_inv_2 1.0}
} -returnCodes error -result {check: net n1 has two drivers}

test booth-5.10 {the wait of booth.v follows its longest path of typical delays} -body {
    set text [read_text [file join $root block booth booth.v]]
    set delays [check::greatest_delays [read_text [file join $root lib dsm_tt_025C_0v50.lib]] \
        {dsm_xor2_2 dsm_xnor2_2 dsm_and2_2 dsm_buf_4}]
    # MR[i+1] through the XOR, the C AND and its buffer, the selection AND and
    # the two XNORs of a bit
    set path [expr {[dict get $delays dsm_xor2_2] + 2 * [dict get $delays dsm_and2_2]
        + [dict get $delays dsm_buf_4] + 2 * [dict get $delays dsm_xnor2_2]}]
    expr {[check::wait_ns $text] == int(ceil($path))}
} -result 1

test booth-5.11 {the heavier of two nets is named, in either order} -body {
    set caps {dsm_and2_2,A 4.0 dsm_and2_2,B 2.5}
    set one {{dsm_and2_2 u1 {A n1 B n2 Y y1}} {dsm_and2_2 u2 {A n1 B n2 Y y2}}}
    set two {{dsm_and2_2 u1 {A n2 B n1 Y y1}} {dsm_and2_2 u2 {A n2 B n1 Y y2}}}
    list [check::heaviest_net $one $caps] [check::heaviest_net $two $caps]
} -result {{n1 2 8.0} {n2 2 8.0}}

test booth-5.12 {a pin with no capacitance fails} -body {
    check::heaviest_net {{dsm_and2_2 u1 {A n1 B n2 Y y1}}} {dsm_and2_2,A 4.0}
} -returnCodes error -result {check: no capacitance for pin B of dsm_and2_2}

test booth-5.13 {input capacitances are read from the cell's pins} -body {
    set text "library (probe) {\n  cell (dsm_and2_2) {\n    pin (A) {\n      direction : input;\n\
        capacitance : 4.4005;\n    }\n    pin (Y) {\n      direction : output;\n    }\n  }\n}\n"
    check::pin_capacitances $text dsm_and2_2
} -result {dsm_and2_2,A 4.4005}

test booth-5.14 {an input without a capacitance fails} -body {
    set text "library (probe) {\n  cell (dsm_and2_2) {\n    pin (A) {\n      direction : input;\n    }\n  }\n}\n"
    check::pin_capacitances $text dsm_and2_2
} -returnCodes error -result {check: input A of dsm_and2_2 has no capacitance}

# Eight AND inputs on pin A for each MD line: two a group, four groups
test booth-5.15 {the heaviest net of booth.v is a sign line with eight XNOR inputs and one XOR input} -body {
    set text [read_text [file join $root block booth booth.v]]
    set caps [check::pin_capacitances [read_text [file join $root lib dsm_tt_025C_0v50.lib]] \
        {dsm_inv_2 dsm_buf_4 dsm_xnor2_2 dsm_xor2_2 dsm_and2_2}]
    lassign [check::heaviest_net [check::instances $text] $caps] net count total
    set by_hand [expr {8 * [dict get $caps dsm_xnor2_2,B] + [dict get $caps dsm_xor2_2,B]}]
    list [string match {A\[*\]} $net] $count [expr {abs($total - $by_hand) < 1e-6}]
} -result {1 9 1}

# -----------------------------------------------------------------------------
# Icarus on the directed pairs
# -----------------------------------------------------------------------------

proc pairs_file {} {
    global cases runs
    set lines {}
    foreach record [check::directed [read_text [file join $cases booth_directed.txt]]] {
        lappend lines [format "%02x %02x" [dict get $record mr] [dict get $record md]]
    }
    return [write_text [file join $runs pairs.txt] "[join $lines \n]\n"]
}

test booth-6.1 {the netlist passes on the directed pairs} -body {
    set netlist [file join $root block booth booth.v]
    set output [check::simulate $netlist [check::wait_ns [read_text $netlist]] \
        [file join $runs clean] [pairs_file]]
    set records [check::directed [read_text [file join $cases booth_directed.txt]]]
    list [check::compare $output [llength $records]] [check::directed_in_output $records $output]
} -result {15 15}

test booth-6.2 {the netlist with B and C of group 1 swapped fails} -body {
    set folder [file join $runs swapped]
    file delete -force $folder
    file mkdir [file join $folder block booth]
    file copy [file join $root block booth booth.v] [file join $folder block booth booth.v]
    exec patch -s -p1 -d $folder -i [file join $root tests faults booth_swap_bc.patch]
    set netlist [file join $folder block booth booth.v]
    set output [check::simulate $netlist [check::wait_ns [read_text $netlist]] $folder [pairs_file]]
    check::compare $output 15
} -returnCodes error -match glob -result {check: * of 15 pairs differ from the model*}

test booth-6.3 {the committed netlist is the one its generator writes} -body {
    source [file join $root block booth netlist.tcl]
    expr {[netlist::text] eq [read_text [file join $root block booth booth.v]]}
} -result 1

cleanupTests
