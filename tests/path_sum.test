# =============================================================================
# path_sum.test  Hand sum of a timed path against OpenSTA
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block flow path_sum.tcl]

# A Liberty of two probe cells on a 2 x 2 grid, slews 10 and 20 ns and loads
# 1 and 3 fF. The fall tables are ten times the rise tables.
set liberty {
  lu_table_template (dsm_delay) {
    index_1 ("10, 20");
    index_2 ("1, 3");
  }
  cell (probe_inv) {
    pin (Y) {
      timing () {
        related_pin  : "A";
        cell_rise (dsm_delay) { values ( "1, 2", "3, 4" ); }
        cell_fall (dsm_delay) { values ( "10, 20", "30, 40" ); }
      }
    }
  }
  cell (probe_and) {
    pin (Y) {
      timing () {
        related_pin  : "A";
        cell_rise (dsm_delay) { values ( "5, 6", "7, 8" ); }
        cell_fall (dsm_delay) { values ( "50, 60", "70, 80" ); }
      }
      timing () {
        related_pin  : "B";
        cell_rise (dsm_delay) { values ( "2, 2", "2, 2" ); }
        cell_fall (dsm_delay) { values ( "9, 9", "9, 9" ); }
      }
    }
  }
}

# A path through both cells, in OpenSTA's layout of the fields slew, cap and
# input pins, with the given edges at the two outputs and the given arrival
proc report {first second arrival} {
    return [join [list \
        "Startpoint: X (input port)" \
        "     Cap     Slew    Delay     Time   Description" \
        "---------------------------------------------------------------------------" \
        "                     0.000    0.000 ^ input external delay" \
        "   2.000   10.000    4.000    4.000 ^ X (in)" \
        "           10.000    0.000    4.000 ^ u1/A (probe_inv)" \
        "   2.000   15.000   25.000   29.000 $first u1/Y (probe_inv)" \
        "           15.000    0.001   29.001 $first u2/B (probe_and)" \
        "   1.000   20.000    9.000   38.001 $second u2/Y (probe_and)" \
        "           20.000    0.000   38.001 $second Y (out)" \
        "                             $arrival   data arrival time"] \n]
}

test path_sum-1.1 {a table reads its grid points} -body {
    set table [path_sum::table $liberty probe_inv A Y rise]
    lmap point {{10 1} {10 3} {20 1} {20 3}} {path_sum::lookup $table {*}$point}
} -result {1.0 2.0 3.0 4.0}

test path_sum-1.2 {a table is bilinear between its points} -body {
    path_sum::lookup [path_sum::table $liberty probe_inv A Y fall] 15 2
} -result 25.0

test path_sum-1.3 {a table is linear past its edges, below and above} -body {
    set table [path_sum::table $liberty probe_inv A Y rise]
    list [path_sum::lookup $table 0 1] [path_sum::lookup $table 30 5]
} -result {-1.0 7.0}

test path_sum-1.4 {each arc keeps its own table} -body {
    list [path_sum::lookup [path_sum::table $liberty probe_and A Y fall] 20 3] \
         [path_sum::lookup [path_sum::table $liberty probe_and B Y fall] 20 3]
} -result {80.0 9.0}

# 4 + 15 (inverter fall at 10 ns, 2 fF) + 9 (AND fall from B) = 28
test path_sum-2.1 {a path whose arrival is the hand sum has no error} -body {
    lassign [path_sum::compare [report v v 28.001] $liberty] sum arrival error
    list $sum $arrival [format %.4f $error]
} -result {28.0 28.001 0.0036}

# The inverter's rise at 10 ns and 2 fF is 1.5 against a fall of 15.
test path_sum-2.2 {a rising edge read in place of a falling one is past the limit} -body {
    lassign [path_sum::compare [report ^ v 28.001] $liberty] sum arrival error
    list $sum [expr {abs($error) > $path_sum::limit_pct}]
} -result {14.5 1}

test path_sum-2.3 {an arrival 10.1 % past the hand sum fails, 9.9 % passes} -setup {
    file mkdir [file join $root build tests path_sum]
    set lib_path [file join $root build tests path_sum probe.lib]
    set channel [open $lib_path w]
    puts $channel $liberty
    close $channel
    foreach {name arrival} {over 30.828 under 30.772} {
        set channel [open [file join $root build tests path_sum $name.rpt] w]
        puts $channel [report v v $arrival]
        close $channel
    }
} -body {
    list [catch {path_sum::main [file join $root build tests path_sum over.rpt] $lib_path} message] \
         [catch {path_sum::main [file join $root build tests path_sum under.rpt] $lib_path}]
} -match glob -output * -result {1 0}

test path_sum-3.1 {a report without its arrival fails} -body {
    path_sum::compare [string map {"data arrival time" "arrival"} [report v v 38.0]] $liberty
} -returnCodes error -result {path_sum: the report has no data arrival time}

test path_sum-3.2 {a garbled path line fails} -body {
    path_sum::compare [string map {"2.000   15.000   25.000" "2.000   15.0x0   25.000"} [report v v 38.0]] $liberty
} -returnCodes error -result {path_sum: unread path line '2.000   15.0x0   25.000   29.000 v u1/Y (probe_inv)'}

test path_sum-3.3 {an arc the Liberty lacks fails} -body {
    path_sum::compare [string map {u2/B u2/C} [report v v 38.0]] $liberty
} -returnCodes error -result {path_sum: probe_and has no arc from C to Y}

test path_sum-3.4 {a cell the Liberty lacks fails} -body {
    path_sum::compare [string map {probe_inv probe_buf} [report v v 38.0]] $liberty
} -returnCodes error -result {path_sum: the Liberty has no cell probe_buf}

test path_sum-3.5 {a missing report fails} -body {
    path_sum::main [file join $root build tests path_sum none.rpt] [file join $root lib dsm_tt_025C_0v50.lib]
} -returnCodes error -match glob -result {path_sum: no file */none.rpt}

# -----------------------------------------------------------------------------
# Routed block
# -----------------------------------------------------------------------------

# The multiplier's worst path from an MR bit to P[15], from make block
test path_sum-4.1 {the routed block's MSB path at tt and ss is within 10 % of its hand sum} -body {
    lmap corner {tt ss} {
        lassign [path_sum::compare \
            [path_sum::read_file [file join $root build block msb_$corner.rpt]] \
            [path_sum::read_file [file join $root lib dsm_${corner}_025C_0v50.lib]]] sum arrival error
        expr {abs($error) <= $path_sum::limit_pct}
    }
} -result {1 1}

cleanupTests
