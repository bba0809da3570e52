# =============================================================================
# tap_reach.test  Tap reach procedure and the tapcell rows of dsm_tap_1
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells dsm_tap_1 tap_reach.tcl]

proc rounded {values} {
    set result {}
    foreach value $values {
        lappend result [format %.3f $value]
    }
    return $result
}

# Worst distance of every half of every row, rounded, lower half first
proc row_distances {rows} {
    set result {}
    foreach row [tap_reach::rows_worst $rows] {
        foreach half [lrange $row 1 end] {
            lappend result [lindex $half 0] [format %.3f [lindex $half 1]]
        }
    }
    return $result
}

# A missing tool fails the test through exec; it never skips.
proc tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not on PATH"
    }
    return $name
}

proc tap_rows {distance endcap} {
    global root
    set ::env(DSM_TAP_DISTANCE) $distance
    set ::env(DSM_TAP_ENDCAP)   $endcap
    set ::env(DSM_TAP_ROWS)     6
    set ::env(DSM_TAP_SITES)    260
    try {
        set output [exec [tool openroad] -exit -no_init \
                        [file join $root cells dsm_tap_1 tap_rows.tcl] 2>@1]
    } finally {
        unset ::env(DSM_TAP_DISTANCE) ::env(DSM_TAP_ENDCAP) ::env(DSM_TAP_ROWS) ::env(DSM_TAP_SITES)
    }
    return [tap_reach::read_rows $output]
}

proc first_taps {rows} {
    set result {}
    foreach row $rows {
        lappend result [lindex [tap_reach::row_pattern $row] 0]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Reach limit
# -----------------------------------------------------------------------------

# Taps 29.99 um apart leave 14.995 um to either centre, 14.910 um to the
# contact edge; 30.01 um apart leave 14.920 um.
test tap_reach-limit-inside {a gap just inside the reach passes} -body {
    lassign [tap_reach::span_worst 0 29.99 {0 29.99}] distance x
    list [format %.3f $distance] [format %.3f $x] [tap_reach::passes $distance]
} -result {14.910 14.995 1}

test tap_reach-limit-past {a gap just past the reach fails} -body {
    lassign [tap_reach::span_worst 0 30.01 {0 30.01}] distance x
    list [format %.3f $distance] [format %.3f $x] [tap_reach::passes $distance]
} -result {14.920 15.005 0}

test tap_reach-limit-row-start {a first contact one site too far in fails} -body {
    set near [tap_reach::rows_worst {{R0 0 57 {14.72 43.24}}}]
    set far  [tap_reach::rows_worst {{R0 0 57 {15.18 44.62}}}]
    list [rounded [lrange [lindex $near 0 1] 1 2]] [rounded [lrange [lindex $far 0 1] 1 2]] \
        [tap_reach::passes [lindex $near 0 1 1]] [tap_reach::passes [lindex $far 0 1 1]]
} -result {{14.500 0.135} {14.960 0.135} 1 0}

# -----------------------------------------------------------------------------
# Worst of unequal gaps
# -----------------------------------------------------------------------------

test tap_reach-worst-wide-gap-last {the wider gap after the narrow one is picked} -body {
    rounded [tap_reach::span_worst 0 30 {0 10 30}]
} -result {9.915 20.000}

test tap_reach-worst-wide-gap-first {the wider gap before the narrow one is picked} -body {
    rounded [tap_reach::span_worst 0 30 {0 20 30}]
} -result {9.915 10.000}

test tap_reach-worst-unsorted {taps listed out of order give the same worst} -body {
    rounded [tap_reach::span_worst 0 30 {30 0 20}]
} -result {9.915 10.000}

test tap_reach-block-worst-lower-row {the worse row is picked when it comes first} -body {
    set block [tap_reach::block_worst {{R0 0 40 {10}} {R0 0 40 {10 30}}}]
    list [format %.3f [lindex $block 0]] {*}[lrange $block 1 2]
} -result {29.780 0 pwell}

test tap_reach-block-worst-upper-row {the worse row is picked when it comes last} -body {
    set block [tap_reach::block_worst {{R0 0 40 {10 30}} {R0 0 40 {10}}}]
    list [format %.3f [lindex $block 0]] {*}[lrange $block 1 2]
} -result {29.780 1 pwell}

# -----------------------------------------------------------------------------
# Shared wells
# -----------------------------------------------------------------------------

# Row 0 (R0) has a tap at 10, row 1 (MX) at 30, rows 0 to 40 um. The n-well
# that both share sees taps 10 and 30, worst at 20: 10 - 0.085 = 9.915. Each
# p-well sees one tap, worst at the far end: 39.865 - 10 - 0.085 = 29.780.
test tap_reach-shared-nwell {flipped rows share the n-well and not the p-wells} -body {
    row_distances {{R0 0 40 {10}} {MX 0 40 {30}}}
} -result {pwell 29.780 nwell 9.915 nwell 9.915 pwell 29.780}

test tap_reach-unflipped-rows {rows of one orientation share no well} -body {
    row_distances {{R0 0 40 {10}} {R0 0 40 {30}}}
} -result {pwell 29.780 nwell 29.780 pwell 29.780 nwell 29.780}

# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

# Contacts at 0 and 29.83 um: the midpoint lies 29.83 / 2 = 14.915 um from
# both centres, and the contact edge 0.085 um nearer, 14.830 um.
test tap_reach-hand-midspan {taps at 0 and 29.83 um} -body {
    lassign [tap_reach::span_worst 0 29.83 {0 29.83}] distance x
    list [format %.3f $distance] [format %.3f $x] [tap_reach::passes $distance]
} -result {14.830 14.915 1}

# First contact 14.72 um in, diffusion 0.135 um in: 14.72 - 0.135 - 0.085
# = 14.500 um.
test tap_reach-hand-row-start {first contact 14.72 um into a row} -body {
    lassign [tap_reach::span_worst 0.135 5 {14.72}] distance x
    rounded [list $distance $x]
} -result {14.500 0.135}

# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

test tap_reach-empty-taps {a well with no tap is an error} -body {
    tap_reach::span_worst 0 30 {}
} -returnCodes error -result {tap_reach: no tap contact in the well}

test tap_reach-garbled-tap {a tap that is not a number is an error} -body {
    tap_reach::span_worst 0 30 {0 x 30}
} -returnCodes error -result {tap_reach: tap position 'x' is not a number}

test tap_reach-unbalanced-list {a tap list that is not a list is an error} -body {
    tap_reach::span_worst 0 30 "\{0 30"
} -returnCodes error -match glob -result {tap_reach: tap list * is not a Tcl list}

test tap_reach-reversed-span {a span that ends before it starts is an error} -body {
    tap_reach::span_worst 30 0 {10}
} -returnCodes error -result {tap_reach: span start 30 lies past its end 0}

test tap_reach-no-rows {an empty row list is an error} -body {
    tap_reach::rows_worst {}
} -returnCodes error -result {tap_reach: no rows}

test tap_reach-row-without-taps {a row whose wells have no tap is an error} -body {
    tap_reach::rows_worst {{R0 0 40 {}}}
} -returnCodes error -result {tap_reach: row 0 pwell: no tap contact in the well}

test tap_reach-bad-orientation {an unknown row orientation is an error} -body {
    tap_reach::rows_worst {{R90 0 40 {10}}}
} -returnCodes error -result {tap_reach: unknown row orientation 'R90'}

test tap_reach-short-row {a row of three fields is an error} -body {
    tap_reach::rows_worst {{R0 0 {10}}}
} -returnCodes error -match glob -result {tap_reach: row 0 * is not {orient start end taps}}

test tap_reach-unparsed-line {an unparsed tap_rows line is an error} -body {
    tap_reach::read_rows "tap_rows: row 0 R0 0.000 40.000\ntap_rows: tap 0 ten TAP_0\ntap_rows: done 1 rows"
} -returnCodes error -result {tap_reach: tap x in row 0 'ten' is not a number}

test tap_reach-unknown-line {a tap_rows line of no known kind is an error} -body {
    tap_reach::read_rows "tap_rows: row 0 R0 0.000 40.000\ntap_rows: filler 0 1.0\ntap_rows: done 1 rows"
} -returnCodes error -result {tap_reach: unparsed line 'tap_rows: filler 0 1.0'}

test tap_reach-truncated-output {tap_rows output without its closing line is an error} -body {
    tap_reach::read_rows "tap_rows: row 0 R0 0.000 40.000\ntap_rows: tap 0 10.000 TAP_0"
} -returnCodes error -result {tap_reach: tap_rows output has no closing line}

test tap_reach-missing-row {a row count that disagrees with the rows listed is an error} -body {
    tap_reach::read_rows "tap_rows: row 0 R0 0.000 40.000\ntap_rows: done 2 rows"
} -returnCodes error -result {tap_reach: tap_rows reports 2 rows but lists 1}

# -----------------------------------------------------------------------------
# Magic's reach
# -----------------------------------------------------------------------------

# The procedure's limit, 14.915 um beyond the contact edge, against the kit's
# full rules: a diffusion edge 14.915 um beyond passes, 14.925 um fails, for
# the p-tap and the n-tap, level with the tap and 4 um above it in the band.
test tap_reach-magic-reach {Magic's LU.2 and LU.3 reach ends 14.915 um past the contact} -body {
    set folder [file join $root build run tap_reach_probe]
    file mkdir $folder
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(DSM_PROBE_BEYOND) {14.915 14.925}
    set here [pwd]
    cd $folder
    try {
        set output [exec [tool magic] -dnull -noconsole -rcfile $rcfile \
                        [file join $root tests cases tap_reach_probe.tcl] << "" 2>@1]
    } finally {
        cd $here
        unset ::env(DSM_PROBE_BEYOND)
    }
    if {![regexp -line {^tap_reach_probe: done$} $output]
        || [regexp -line {^tap_reach_probe: error} $output]} {
        error "probe did not finish:\n$output"
    }
    join [regexp -all -inline -line {^tap_reach_probe: \S+ \d+ \S+ \d+$} $output] \n
} -result {tap_reach_probe: ptap 0 14.915 0
tap_reach_probe: ptap 4 14.915 0
tap_reach_probe: ntap 0 14.915 0
tap_reach_probe: ntap 4 14.915 0
tap_reach_probe: ptap 0 14.925 1
tap_reach_probe: ptap 4 14.925 1
tap_reach_probe: ntap 0 14.925 1
tap_reach_probe: ntap 4 14.925 1}

# -----------------------------------------------------------------------------
# OpenROAD's tapcell
# -----------------------------------------------------------------------------

# The offsets that the tap datasheet quotes for the chosen D of 14.26 um:
# first and last rows 14.26 um, inner R0 rows 14.72 um, inner MX rows
# 28.98 um, all contact centres from the row start.
test tap_reach-openroad-chosen {tapcell -distance 14.26 without end caps} -body {
    lassign [tap_rows 14.26 0] rows endcaps
    set pitches {}
    foreach row $rows {
        lappend pitches [lindex [tap_reach::row_pattern $row] 1]
    }
    list [first_taps $rows] $pitches [dict size $endcaps] \
        [format %.3f [lindex [tap_reach::block_worst $rows] 0]]
} -result {{14.260 28.980 14.720 28.980 14.720 14.260} {13.800 28.520 28.520 28.520 28.520 13.800} 0 14.500}

test tap_reach-openroad-next-site {tapcell -distance 14.72 fails at the row start} -body {
    lassign [tap_rows 14.72 0] rows
    lassign [tap_reach::block_worst $rows] distance r well x
    list [first_taps $rows] [format %.3f $distance] [format %.3f $x] [tap_reach::passes $distance]
} -result {{15.180 29.900 15.180 29.900 15.180 15.180} 14.960 0.135 0}

test tap_reach-openroad-endcaps {end caps stand at both ends of every row} -body {
    lassign [tap_rows 14.26 1] rows endcaps
    set ends {}
    dict for {r xs} $endcaps {
        lappend ends [rounded $xs]
    }
    list [dict size $endcaps] [lsort -unique $ends] \
        [format %.3f [lindex [tap_reach::block_worst $rows] 0]]
} -result {6 {{0.460 119.140}} 7.045}

test tap_reach-openroad-midspan {with end caps, 65 sites hold and 66 fail} -body {
    lassign [tap_rows 29.9 1] holding
    lassign [tap_rows 30.36 1] failing
    list [format %.3f [lindex [tap_reach::block_worst $holding] 0]] \
        [format %.3f [lindex [tap_reach::block_worst $failing] 0]]
} -result {14.865 15.095}

test tap_reach-openroad-no-distance {tap_rows without a distance fails} -setup {
    unset -nocomplain ::env(DSM_TAP_DISTANCE)
} -body {
    exec [tool openroad] -exit -no_init [file join $root cells dsm_tap_1 tap_rows.tcl] 2>@1
} -returnCodes error -match glob -result {*tap_rows: DSM_TAP_DISTANCE is not set*}

cleanupTests
