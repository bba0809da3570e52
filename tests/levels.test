# =============================================================================
# levels.test  Levels benches on ideal stand-in cells
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench corners.tcl]
set cases  [file join $root tests cases]
set runs   [file join $root build tests levels]
set limits [file join $root signoff dsm.limits.toml]

# Full levels at 0.5 V, by vector A then B
set xnor_full {level_11 0.5 level_10 0.0 level_00 0.5 level_01 0.0}
set and_full  {level_11 0.5 level_10 0.0 level_00 0.0 level_01 0.0}
set xor_full  {level_11 0.0 level_10 0.5 level_00 0.0 level_01 0.5}

# Full levels at 0.5 V, by vector A
set buf_full  {level_1 0.5 level_0 0.0}

# Full levels of the adder at 0.5 V, by vector A, B then CI
set fa_full {}
foreach vector {000 001 010 011 100 101 110 111} {
    lassign [split $vector ""] a b c
    dict set fa_full s_$vector  [expr {($a ^ $b ^ $c) ? 0.5 : 0.0}]
    dict set fa_full co_$vector [expr {($a + $b + $c) >= 2 ? 0.5 : 0.0}]
}

# The bench's own body under a header of ours: the supply, the levels of the
# stand-in cell and the two stand-in netlists, with no models.
proc deck {bench levels {vdd 0.5} {body {}}} {
    global cases
    if {![llength $body]} {
        set body [corners::body $bench]
    }
    set cell  [lindex [split $bench _] 0]
    set lines [list "* $bench on ideal stand-ins" ".param vdd=$vdd"]
    dict for {name value} $levels {
        lappend lines ".param $name=$value"
    }
    lappend lines ".include \"[file join $cases levels_inv2.sp]\"" \
                  ".include \"[file join $cases levels_$cell.sp]\""
    return [join [concat $lines $body] \n]
}

# Output of one run, in its own folder under build/tests/levels
proc run_output {name text} {
    set path [ngspice::prepare_run [file join $::runs $name] run.sp $text]
    return [dict get [ngspice::run_decks [list $path] 1] $path]
}

# swing_pct of one run, which the bench prints once
proc swing_value {name bench levels {vdd 0.5}} {
    set output [run_output $name [deck $bench $levels $vdd]]
    set values [dict get [corners::figures $output swing_pct] swing_pct]
    if {[llength $values] != 1} {
        error "$bench printed swing_pct [llength $values] times"
    }
    return [lindex $values 0]
}

proc swing {name bench levels {vdd 0.5}} {
    return [format %.2f [swing_value $name $bench $levels $vdd]]
}

# Figure and verdict of the locked five-corner row of the bench
proc verdict {name bench levels} {
    set rows [corners::spec_rows $::limits $bench]
    if {[llength $rows] != 1} {
        error "$bench has [llength $rows] five-corner rows, not one"
    }
    set value [swing_value $name $bench $levels]
    return [list [format %.2f $value] [corners::judge [lindex $rows 0] $value]]
}

# Figure and verdict of the full-levels row, which the corner runner holds a
# levels bench to only when the bench has no five-corner row
proc full_verdict {name bench levels} {
    set rows [corners::spec_rows $::limits $bench]
    if {[llength $rows]} {
        error "$bench has [llength $rows] five-corner rows, not none"
    }
    set rows [corners::full_levels_rows $bench]
    if {[llength $rows] != 1} {
        error "$bench has [llength $rows] full-levels rows, not one"
    }
    set value [swing_value $name $bench $levels]
    return [list [format %.2f $value] [corners::judge [lindex $rows 0] $value]]
}

# Output of a run whose header leaves out the stand-in of the cell
proc run_without_cell {name bench levels} {
    set cell  [lindex [split $bench _] 0]
    set lines [lsearch -all -inline -not -glob [split [deck $bench $levels] \n] \
        "*levels_$cell.sp*"]
    return [run_output $name [join $lines \n]]
}

# Each subcircuit instance of the bench body as its nodes and subcircuit
proc instances {bench} {
    set found {}
    foreach line [corners::body $bench] {
        if {[regexp {^X} $line]} {
            lappend found [lrange [regexp -all -inline {\S+} $line] 1 end]
        }
    }
    return $found
}

# Cell under test, its inputs driven by dsm_inv_2, its loads and whether every
# instance sits on vpwr and ground
proc topology {bench} {
    set driven {}
    set loads  0
    set rails  1
    set cell   ""
    foreach nodes [instances $bench] {
        set subckt [lindex $nodes end]
        if {[lrange $nodes end-4 end-1] ne {vpwr 0 vpwr 0}} { set rails 0 }
        if {$subckt eq "dsm_inv_2"} {
            lassign $nodes in out
            if {$in eq "y"} { incr loads } else { lappend driven $out }
        } else {
            set cell [list $subckt [lrange $nodes 0 end-5]]
        }
    }
    return [list {*}$cell [lsort $driven] $loads $rails]
}

# -----------------------------------------------------------------------------
# Bench decks
# -----------------------------------------------------------------------------

test levels-1.1 {the XNOR bench drives A and B from dsm_inv_2 and loads Y with four} -body {
    topology xnor2_levels
} -result {dsm_xnor2_2 {a b y} {a b} 4 1}

test levels-1.2 {the AND bench drives A and B from dsm_inv_2 and loads Y with four} -body {
    topology and2_levels
} -result {dsm_and2_2 {a b y} {a b} 4 1}

test levels-1.3 {the bodies leave models, netlists, supply and temperature to the header} -body {
    lmap bench {xnor2_levels and2_levels} {
        llength [lsearch -all -regexp [corners::body $bench] {^\.(lib|include|inc|param|temp)\M}]
    }
} -result {0 0}

test levels-1.4 {each bench has one five-corner row, a swing of at least 90 %} -body {
    lmap bench {xnor2_levels and2_levels} {
        lmap row [corners::spec_rows $limits $bench] {
            list [dict get $row name] [dict get $row figure] [dict get $row min]
        }
    }
} -result {{{xnor2_swing swing_pct 90}} {{and2_swing swing_pct 90}}}

# -----------------------------------------------------------------------------
# XNOR vectors
# -----------------------------------------------------------------------------

# The bench applies A = 1 and B = 1 first and A = 0 and B = 1 last.
test levels-2.1 {XNOR, a weak high at the first vector is reported} -body {
    swing xnor2_first xnor2_levels [dict merge $xnor_full {level_11 0.46}]
} -result 92.00

test levels-2.2 {XNOR, a weak low at the last vector is reported} -body {
    swing xnor2_last xnor2_levels [dict merge $xnor_full {level_01 0.04}]
} -result 92.00

test levels-2.3 {XNOR, a weak level at either middle vector is reported} -body {
    list [swing xnor2_second xnor2_levels [dict merge $xnor_full {level_10 0.04}]] \
         [swing xnor2_third  xnor2_levels [dict merge $xnor_full {level_00 0.46}]]
} -result {92.00 92.00}

test levels-2.4 {XNOR, the least swing wins with the weaker vector first} -body {
    swing xnor2_weaker_first xnor2_levels [dict merge $xnor_full {level_11 0.455 level_01 0.04}]
} -result 91.00

test levels-2.5 {XNOR, the least swing wins with the weaker vector last} -body {
    swing xnor2_weaker_last xnor2_levels [dict merge $xnor_full {level_11 0.46 level_01 0.045}]
} -result 91.00

test levels-2.6 {XNOR, full levels give 100 %} -body {
    swing xnor2_full xnor2_levels $xnor_full
} -result 100.00

test levels-2.7 {an XOR in place of the XNOR gives no swing} -body {
    swing xnor2_as_xor xnor2_levels {level_11 0.0 level_10 0.5 level_00 0.0 level_01 0.5}
} -result 0.00

# -----------------------------------------------------------------------------
# AND vectors
# -----------------------------------------------------------------------------

test levels-3.1 {AND, a weak high at the first vector is reported} -body {
    swing and2_first and2_levels [dict merge $and_full {level_11 0.46}]
} -result 92.00

test levels-3.2 {AND, a weak low at the last vector is reported} -body {
    swing and2_last and2_levels [dict merge $and_full {level_01 0.04}]
} -result 92.00

test levels-3.3 {AND, a weak low at either middle vector is reported} -body {
    list [swing and2_second and2_levels [dict merge $and_full {level_10 0.04}]] \
         [swing and2_third  and2_levels [dict merge $and_full {level_00 0.04}]]
} -result {92.00 92.00}

test levels-3.4 {AND, the least swing wins with the weaker vector first} -body {
    swing and2_weaker_first and2_levels [dict merge $and_full {level_11 0.455 level_01 0.04}]
} -result 91.00

test levels-3.5 {AND, the least swing wins with the weaker vector last} -body {
    swing and2_weaker_last and2_levels [dict merge $and_full {level_11 0.46 level_01 0.045}]
} -result 91.00

# Section 8 of the architecture: without p3 and p4 the high level stalls at
# 58 % of VDD at ss.
test levels-3.6 {an AND whose high stalls at 58 % misses and2_swing} -body {
    verdict and2_no_pullup and2_levels [dict merge $and_full {level_11 0.29}]
} -result {58.00 miss}

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

# 90 % of 0.5 V is 0.450 V high and 0.050 V low.
test levels-4.1 {XNOR, a high 1 mV under the limit misses xnor2_swing} -body {
    verdict xnor2_high_under xnor2_levels [dict merge $xnor_full {level_00 0.449}]
} -result {89.80 miss}

test levels-4.2 {XNOR, a high 1 mV over the limit meets xnor2_swing} -body {
    verdict xnor2_high_over xnor2_levels [dict merge $xnor_full {level_00 0.451}]
} -result {90.20 met}

test levels-4.3 {XNOR, a low 1 mV over the limit misses xnor2_swing} -body {
    verdict xnor2_low_over xnor2_levels [dict merge $xnor_full {level_10 0.051}]
} -result {89.80 miss}

test levels-4.4 {XNOR, a low 1 mV under the limit meets xnor2_swing} -body {
    verdict xnor2_low_under xnor2_levels [dict merge $xnor_full {level_10 0.049}]
} -result {90.20 met}

test levels-4.5 {AND, a high 1 mV under the limit misses and2_swing} -body {
    verdict and2_high_under and2_levels [dict merge $and_full {level_11 0.449}]
} -result {89.80 miss}

test levels-4.6 {AND, a high 1 mV over the limit meets and2_swing} -body {
    verdict and2_high_over and2_levels [dict merge $and_full {level_11 0.451}]
} -result {90.20 met}

test levels-4.7 {AND, a low 1 mV over the limit misses and2_swing} -body {
    verdict and2_low_over and2_levels [dict merge $and_full {level_00 0.051}]
} -result {89.80 miss}

test levels-4.8 {AND, a low 1 mV under the limit meets and2_swing} -body {
    verdict and2_low_under and2_levels [dict merge $and_full {level_00 0.049}]
} -result {90.20 met}

# -----------------------------------------------------------------------------
# Supply
# -----------------------------------------------------------------------------

# The 0.45 V rows run the same bodies, so the swing is taken against VPWR.
test levels-5.1 {levels are taken against the supply of the header, 0.45 V} -body {
    list [swing xnor2_045 xnor2_levels {level_11 0.45 level_10 0.0 level_00 0.4041 level_01 0.0} 0.45] \
         [swing and2_045  and2_levels  {level_11 0.4041 level_10 0.0 level_00 0.0 level_01 0.0} 0.45]
} -result {89.80 89.80}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

set output [run_output xnor2_output [deck xnor2_levels $xnor_full]]

test levels-6.1 {the output of a full run is read} -body {
    corners::figures $output swing_pct
} -result {swing_pct 1.000000e+02}

test levels-6.2 {an output without its figure fails} -body {
    corners::figures [regsub -all -line {^swing_pct = .*$} $output {}] swing_pct
} -returnCodes error -result {corners: ngspice printed no swing_pct}

test levels-6.3 {a garbled figure fails} -body {
    corners::figures [regsub -line {^swing_pct = .*$} $output {swing_pct = 9o.00000e+01}] swing_pct
} -returnCodes error -result {corners: garbled line 'swing_pct = 9o.00000e+01'}

test levels-6.4 {a figure of nan fails} -body {
    corners::figures [regsub -line {^swing_pct = .*$} $output {swing_pct = nan}] swing_pct
} -returnCodes error -result {corners: garbled line 'swing_pct = nan'}

test levels-6.5 {a dead supply fails the run on the ngspice error} -body {
    swing xnor2_dead xnor2_levels $xnor_full 0
} -returnCodes error -match glob -result {corners: ngspice reported 'Error: *'}

test levels-6.6 {a run without the stand-in netlists fails} -body {
    set text [join [concat [list "* xnor2_levels with no cell" ".param vdd=0.5"] \
        [corners::body xnor2_levels]] \n]
    run_output xnor2_no_cell $text
} -returnCodes error -match glob -result {*xnor2_no_cell*ngspice failed*}

# ngspice reports a missing vector in an if as a warning, not as an error, and
# goes on without the branch.
test levels-6.7 {a run that warns of a missing vector fails} -body {
    set body [lmap line [corners::body xnor2_levels] {string map {{if share} {if shares}} $line}]
    set text [deck xnor2_levels [dict merge $xnor_full {level_01 0.04}] 0.5 $body]
    corners::figures [run_output xnor2_missing_vector $text] swing_pct
} -returnCodes error -match glob -result {corners: *}

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

test levels-7.1 {a run has its own folder under build/tests with one ngspice thread} -body {
    swing xnor2_folder xnor2_levels $xnor_full
    set folder  [file join $runs xnor2_folder]
    set channel [open [file join $folder .spiceinit]]
    set init    [string trim [read $channel]]
    close $channel
    list [string equal [file join $root build tests] [file dirname [file dirname $folder]]] \
         [lsort [glob -tails -directory $folder *]] $init
} -result {1 {run.out run.sp} {set num_threads=1}}

# -----------------------------------------------------------------------------
# Buffer vectors
# -----------------------------------------------------------------------------

test levels-8.1 {the buffer bench drives A from dsm_inv_2 and loads Y with four} -body {
    topology buf4_levels
} -result {dsm_buf_4 {a y} a 4 1}

# The bench applies A = 1 first and A = 0 last.
test levels-8.2 {buffer, a weak high at the first vector is reported} -body {
    swing buf4_first buf4_levels [dict merge $buf_full {level_1 0.46}]
} -result 92.00

test levels-8.3 {buffer, a weak low at the last vector is reported} -body {
    swing buf4_last buf4_levels [dict merge $buf_full {level_0 0.04}]
} -result 92.00

test levels-8.4 {buffer, the least swing wins with the weaker vector first} -body {
    swing buf4_weaker_first buf4_levels {level_1 0.455 level_0 0.04}
} -result 91.00

test levels-8.5 {buffer, the least swing wins with the weaker vector last} -body {
    swing buf4_weaker_last buf4_levels {level_1 0.46 level_0 0.045}
} -result 91.00

test levels-8.6 {buffer, full levels give 100 %} -body {
    swing buf4_full buf4_levels $buf_full
} -result 100.00

test levels-8.7 {an inverter in place of the buffer gives no swing} -body {
    swing buf4_as_inv buf4_levels {level_1 0.0 level_0 0.5}
} -result 0.00

test levels-8.8 {a buffer run without the stand-in of dsm_buf_4 fails} -body {
    run_without_cell buf4_no_cell buf4_levels $buf_full
} -returnCodes error -match glob -result {*buf4_no_cell*ngspice failed*}

# -----------------------------------------------------------------------------
# XOR vectors
# -----------------------------------------------------------------------------

test levels-9.1 {the XOR bench drives A and B from dsm_inv_2 and loads Y with four} -body {
    topology xor2_levels
} -result {dsm_xor2_2 {a b y} {a b} 4 1}

# The bench applies A = 1 and B = 1 first and A = 0 and B = 1 last.
test levels-9.2 {XOR, a weak low at the first vector is reported} -body {
    swing xor2_first xor2_levels [dict merge $xor_full {level_11 0.04}]
} -result 92.00

test levels-9.3 {XOR, a weak high at the last vector is reported} -body {
    swing xor2_last xor2_levels [dict merge $xor_full {level_01 0.46}]
} -result 92.00

test levels-9.4 {XOR, a weak level at either middle vector is reported} -body {
    list [swing xor2_second xor2_levels [dict merge $xor_full {level_10 0.46}]] \
         [swing xor2_third  xor2_levels [dict merge $xor_full {level_00 0.04}]]
} -result {92.00 92.00}

test levels-9.5 {XOR, the least swing wins with the weaker vector first} -body {
    swing xor2_weaker_first xor2_levels [dict merge $xor_full {level_11 0.045 level_01 0.46}]
} -result 91.00

test levels-9.6 {XOR, the least swing wins with the weaker vector last} -body {
    swing xor2_weaker_last xor2_levels [dict merge $xor_full {level_11 0.04 level_01 0.455}]
} -result 91.00

test levels-9.7 {XOR, full levels give 100 %} -body {
    swing xor2_full xor2_levels $xor_full
} -result 100.00

test levels-9.8 {an XNOR in place of the XOR gives no swing} -body {
    swing xor2_as_xnor xor2_levels $xnor_full
} -result 0.00

test levels-9.9 {an XOR run without the stand-in of dsm_xor2_2 fails} -body {
    run_without_cell xor2_no_cell xor2_levels $xor_full
} -returnCodes error -match glob -result {*xor2_no_cell*ngspice failed*}

# -----------------------------------------------------------------------------
# Adder vectors
# -----------------------------------------------------------------------------

# Adder under test, its driven inputs, and its loads on S and CO
proc adder_topology {} {
    set driven {}
    set loads  [dict create s 0 co 0]
    set rails  1
    set cell   ""
    foreach nodes [instances fa2_levels] {
        if {[lrange $nodes end-4 end-1] ne {vpwr 0 vpwr 0}} { set rails 0 }
        if {[lindex $nodes end] eq "dsm_inv_2"} {
            lassign $nodes in out
            if {[dict exists $loads $in]} { dict incr loads $in } else { lappend driven $out }
        } else {
            set cell [list [lindex $nodes end] [lrange $nodes 0 end-5]]
        }
    }
    return [list {*}$cell [lsort $driven] $loads $rails]
}

test levels-11.1 {the adder bench drives A, B and CI from dsm_inv_2 and loads S and CO with four each} -body {
    adder_topology
} -result {dsm_fa_2 {a b ci co s} {a b ci} {s 4 co 4} 1}

# The bench applies A = B = CI = 1 first and A = 0, B = CI = 1 last.
test levels-11.2 {adder, a weak S high at the first vector is reported} -body {
    swing fa2_first fa2_levels [dict merge $fa_full {s_111 0.46}]
} -result 92.00

test levels-11.3 {adder, a weak CO high at the last vector is reported} -body {
    swing fa2_last fa2_levels [dict merge $fa_full {co_011 0.46}]
} -result 92.00

test levels-11.4 {adder, a weak low at each middle vector of S and CO is reported} -body {
    lmap level {s_110 s_101 s_000 co_100 co_001 co_010} {
        swing fa2_middle_$level fa2_levels [dict merge $fa_full [list $level 0.04]]
    }
} -result {92.00 92.00 92.00 92.00 92.00 92.00}

test levels-11.5 {adder, the least swing wins with the weaker output first} -body {
    swing fa2_weaker_s fa2_levels [dict merge $fa_full {s_010 0.455 co_110 0.46}]
} -result 91.00

test levels-11.6 {adder, the least swing wins with the weaker output last} -body {
    swing fa2_weaker_co fa2_levels [dict merge $fa_full {s_010 0.46 co_110 0.455}]
} -result 91.00

test levels-11.7 {adder, full levels give 100 %} -body {
    swing fa2_full fa2_levels $fa_full
} -result 100.00

test levels-11.8 {an adder with S and CO swapped gives no swing} -body {
    set swapped {}
    dict for {name level} $fa_full {
        regexp {^(s|co)_(\d+)$} $name -> output vector
        dict set swapped [expr {$output eq "s" ? "co" : "s"}]_$vector $level
    }
    swing fa2_swapped fa2_levels $swapped
} -result 0.00

test levels-11.9 {an adder run without the stand-in of dsm_fa_2 fails} -body {
    run_without_cell fa2_no_cell fa2_levels $fa_full
} -returnCodes error -match glob -result {*fa2_no_cell*ngspice failed*}

# fa2_045 is tied to 0.45 V, so the corner runner holds the bench to full levels.
test levels-11.10 {adder, a CO low 1 mV over the limit misses full levels, 1 mV under meets} -body {
    list [full_verdict fa2_low_over  fa2_levels [dict merge $fa_full {co_001 0.051}]] \
         [full_verdict fa2_low_under fa2_levels [dict merge $fa_full {co_001 0.049}]]
} -result {{89.80 miss} {90.20 met}}

# -----------------------------------------------------------------------------
# Full levels
# -----------------------------------------------------------------------------

test levels-10.1 {the buffer and XOR bodies leave models, netlists, supply and temperature to the header} -body {
    lmap bench {buf4_levels xor2_levels} {
        llength [lsearch -all -regexp [corners::body $bench] {^\.(lib|include|inc|param|temp)\M}]
    }
} -result {0 0}

# buf4_045 and xor2_045 are tied to 0.45 V, so the corner runner holds these
# benches to full levels instead.
test levels-10.2 {the buffer and XOR benches are held to full levels, a swing of at least 90 %} -body {
    lmap bench {buf4_levels xor2_levels} {
        list [llength [corners::spec_rows $limits $bench]] [lmap row [corners::full_levels_rows $bench] {
            list [dict get $row name] [dict get $row figure] [dict get $row min]
        }]
    }
} -result {{0 {{buf4_full swing_pct 90}}} {0 {{xor2_full swing_pct 90}}}}

# 90 % of 0.5 V is 0.450 V high and 0.050 V low.
test levels-10.3 {buffer, a high 1 mV under the limit misses full levels} -body {
    full_verdict buf4_high_under buf4_levels [dict merge $buf_full {level_1 0.449}]
} -result {89.80 miss}

test levels-10.4 {buffer, a high 1 mV over the limit meets full levels} -body {
    full_verdict buf4_high_over buf4_levels [dict merge $buf_full {level_1 0.451}]
} -result {90.20 met}

test levels-10.5 {buffer, a low 1 mV over the limit misses full levels} -body {
    full_verdict buf4_low_over buf4_levels [dict merge $buf_full {level_0 0.051}]
} -result {89.80 miss}

test levels-10.6 {buffer, a low 1 mV under the limit meets full levels} -body {
    full_verdict buf4_low_under buf4_levels [dict merge $buf_full {level_0 0.049}]
} -result {90.20 met}

test levels-10.7 {XOR, a high 1 mV under the limit misses full levels} -body {
    full_verdict xor2_high_under xor2_levels [dict merge $xor_full {level_10 0.449}]
} -result {89.80 miss}

test levels-10.8 {XOR, a high 1 mV over the limit meets full levels} -body {
    full_verdict xor2_high_over xor2_levels [dict merge $xor_full {level_10 0.451}]
} -result {90.20 met}

test levels-10.9 {XOR, a low 1 mV over the limit misses full levels} -body {
    full_verdict xor2_low_over xor2_levels [dict merge $xor_full {level_00 0.051}]
} -result {89.80 miss}

test levels-10.10 {XOR, a low 1 mV under the limit meets full levels} -body {
    full_verdict xor2_low_under xor2_levels [dict merge $xor_full {level_00 0.049}]
} -result {90.20 met}

# The 0.45 V rows run the same bodies, so the swing is taken against VPWR.
test levels-10.11 {buffer and XOR levels are taken against the supply of the header, 0.45 V} -body {
    list [swing buf4_045 buf4_levels {level_1 0.4041 level_0 0.0} 0.45] \
         [swing xor2_045 xor2_levels {level_11 0.0 level_10 0.45 level_00 0.0 level_01 0.4041} 0.45]
} -result {89.80 89.80}

cleanupTests
