# =============================================================================
# corners.test  Five-corner runner of the bench decks
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench corners.tcl]
set cases [file join $root tests cases]

# -----------------------------------------------------------------------------
# Specification rows
# -----------------------------------------------------------------------------

test rows-1 {rows of the bench are read with their bounds} -body {
    lmap row [corners::spec_rows [file join $cases corners_limits.toml] probe] {
        list [dict get $row name] [dict get $row figure] [dict get $row min] [dict get $row max]
    }
} -result {{probe_hi hi_mv -1 20}}

test rows-2 {a row at another supply is left to signoff} -body {
    llength [corners::spec_rows [file join $cases corners_limits.toml] probe]
} -result 1

test rows-3 {the locked tie rows are found} -body {
    lmap row [corners::spec_rows [file join $root signoff dsm.limits.toml] tie_dc] {
        dict get $row name
    }
} -result {tie_hi_dc tie_lo_dc}

test rows-4 {a garbled bound fails} -body {
    corners::spec_rows [file join $cases corners_garbled.toml] probe
} -returnCodes error -match glob -result {*has max 'twenty'}

test rows-5 {a missing limits file fails} -body {
    corners::spec_rows [file join $cases no_such_limits.toml] probe
} -returnCodes error -match glob -result {corners: no limits file*}

test rows-6 {a levels bench with no five-corner row is held to full levels} -body {
    list [corners::spec_rows [file join $root signoff dsm.limits.toml] buf4_levels] [corners::full_levels_rows buf4_levels] \
         [corners::full_levels_rows xor2_levels]
} -result {{} {{name buf4_full figure swing_pct min 90}} {{name xor2_full figure swing_pct min 90}}}

test rows-7 {a bench that is no levels bench gets no full-levels row} -body {
    corners::full_levels_rows nokit_dc
} -result {}

test rows-8 {full levels are met at 90 % and missed just under} -body {
    set row [lindex [corners::full_levels_rows xor2_levels] 0]
    list [corners::judge $row 90.0] [corners::judge $row 89.999]
} -result {met miss}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

test figures-1 {printed figures are read} -body {
    corners::figures "Doing analysis at TEMP = 25\nhi_mv = 1.903432e+00\nlo_mv = 9.8e-01\n" {hi_mv lo_mv}
} -result {hi_mv 1.903432e+00 lo_mv 9.8e-01}

test figures-2 {a figure the run did not print fails} -body {
    corners::figures "hi_mv = 1.9\n" {hi_mv lo_mv}
} -returnCodes error -result {corners: ngspice printed no lo_mv}

test figures-3 {a garbled figure fails} -body {
    corners::figures "hi_mv = nan(ind)\n" {hi_mv}
} -returnCodes error -match glob -result {corners: garbled line*}

test figures-4 {an ngspice error fails the run} -body {
    corners::figures "Error: no such vector v(hi)\nhi_mv = 1.9\n" {hi_mv}
} -returnCodes error -match glob -result {*ngspice reported*}

test figures-5 {every value printed under a name is kept} -body {
    corners::figures "hi_mv = 1.0\nhi_mv = 30.0\n" {hi_mv}
} -result {hi_mv {1.0 30.0}}

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

set row [dict create name probe_hi figure hi_mv min -1 max 20]

test judge-1 {a value at the maximum is met} -body {
    corners::judge $row 20
} -result met

test judge-2 {a value just past the maximum misses} -body {
    corners::judge $row 20.001
} -result miss

test judge-3 {a value just under the minimum misses} -body {
    corners::judge $row -1.001
} -result miss

test judge-4 {a row with a maximum only ignores the minimum side} -body {
    corners::judge [dict create name probe figure hi_mv max 20] -50
} -result met

# -----------------------------------------------------------------------------
# Second simulation
# -----------------------------------------------------------------------------

# The runner's own header at tt must reproduce what signoff simulates at its
# typical corner, or the skewed corners would be read on a wrong footing.
test second-1 {tie_dc at tt agrees with signoff sim within 0.5 %} -body {
    set ours [dict get [corners::run tie_dc {tie_dc {hi_drop_mv lo_rise_mv}}] tie_dc tt]
    set output [exec signoff sim [file join $root signoff dsm.toml] tie_dc \
        --corner tt_025C_0v50 2>@1]
    regexp {hi_drop_mv=([-0-9.e+]+), lo_rise_mv=([-0-9.e+]+)} $output -> hi lo
    set worst 0.0
    foreach {name theirs} [list hi_drop_mv $hi lo_rise_mv $lo] {
        set mine [lindex [dict get $ours $name] 0]
        set worst [expr {max($worst, abs($mine - $theirs) / abs($theirs))}]
    }
    expr {$worst < 0.005}
} -result 1

cleanupTests
