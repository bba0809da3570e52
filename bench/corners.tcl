# =============================================================================
# corners.tcl  A bench deck at all five process corners
# =============================================================================

# signoff signs off tt and ss only. This runner takes the same deck to ff, sf
# and fs as well, on the netlists that `signoff extract` wrote, and holds each
# figure to the specification rows that name it, or a levels bench with no
# such row to full levels.

source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] limits.tcl]

namespace eval corners {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable process {tt ss ff sf fs}
    variable vdd     0.5
    variable temp    25

    # least swing of full levels, in percent of VDD
    variable full_levels 90
}

# -----------------------------------------------------------------------------
# Specification rows
# -----------------------------------------------------------------------------

# Rows tied to another supply or to fewer corners (keys at or corners) are not
# five-corner rows and are left to signoff.
proc corners::spec_rows {path bench} {
    if {[catch {limits::blocks $path spec} blocks]} {
        error "corners: $blocks"
    }
    set rows {}
    foreach row $blocks {
        if {![dict exists $row figure] || ![dict exists $row name]} {
            error "corners: a spec row in $path has no name or figure"
        }
        if {[dict exists $row at] || [dict exists $row corners]} { continue }
        lassign [split [dict get $row figure] .] owner figure
        if {$owner ne $bench} { continue }
        foreach key {min max} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                error "corners: row [dict get $row name] has $key '[dict get $row $key]'"
            }
        }
        dict set row figure $figure
        lappend rows $row
    }
    return $rows
}

# A levels bench whose cell has no five-corner row is held to full levels at
# every process corner, the sizing rule of the architecture, section 3.3.
proc corners::full_levels_rows {bench} {
    variable full_levels
    if {![regexp {^(.+)_levels$} $bench -> cell]} {
        return {}
    }
    return [list [dict create name ${cell}_full figure swing_pct min $full_levels]]
}

# -----------------------------------------------------------------------------
# Output of one run
# -----------------------------------------------------------------------------

proc corners::figures {output names} {
    if {[catch {ngspice::figures $output $names} figures]} {
        error "corners: $figures"
    }
    return $figures
}

# A figure meets its row when it lies within min and max.
proc corners::judge {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} { return miss }
    if {[dict exists $row max] && $value > [dict get $row max]} { return miss }
    return met
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# The deck's own lines after its title, which signoff also takes as the title.
proc corners::body {bench} {
    variable root
    set path [file join $root bench $bench.sp]
    if {![file readable $path]} {
        error "corners: no deck $path"
    }
    set channel [open $path]
    set lines [lrange [split [read $channel] "\n"] 1 end]
    close $channel
    return $lines
}

proc corners::deck {bench corner} {
    variable root
    variable vdd
    variable temp
    global env
    set netlists [lsort [glob -nocomplain [file join $root build extracted *.spice]]]
    if {[llength $netlists] == 0} {
        error "corners: no extracted netlists; run make extract"
    }
    set lines [list "* $bench at $corner, $vdd V, $temp C"]
    lappend lines ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $corner"
    lappend lines ".temp $temp" ".param vdd=$vdd"
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    return [join [concat $lines [body $bench]] "\n"]
}

# One run folder a bench and corner, all at once, up to the core count. Gives
# a dict of bench to corner to figures.
proc corners::run {benches names} {
    variable root
    variable process
    set jobs  {}
    set paths {}
    foreach bench $benches {
        foreach corner $process {
            set path [ngspice::prepare_run [file join $root build corners $bench $corner] \
                run.sp [deck $bench $corner]]
            lappend jobs $bench $corner $path
            lappend paths $path
        }
    }
    if {[catch {ngspice::run_decks $paths [exec nproc]} outputs]} {
        error "corners: $outputs"
    }
    set results [dict create]
    foreach {bench corner path} $jobs {
        dict set results $bench $corner [figures [dict get $outputs $path] [dict get $names $bench]]
    }
    return $results
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

proc corners::main {benches} {
    variable root
    variable process
    set limits  [file join $root signoff dsm.limits.toml]
    set names   [dict create]
    set rows_of [dict create]
    foreach bench $benches {
        set rows [spec_rows $limits $bench]
        if {[llength $rows] == 0} {
            set rows [full_levels_rows $bench]
        }
        if {[llength $rows] == 0} {
            error "corners: no five-corner specification row names $bench"
        }
        dict set rows_of $bench $rows
        dict set names $bench [lsort -unique [lmap row $rows {dict get $row figure}]]
    }
    set results [run $benches $names]

    set missed 0
    puts [format "%-12s %-14s %s" row figure [join [lmap c $process {format %10s $c}] " "]]
    foreach bench $benches {
        foreach row [dict get $rows_of $bench] {
            set line [format "%-12s %-14s" [dict get $row name] [dict get $row figure]]
            foreach corner $process {
                foreach value [dict get $results $bench $corner [dict get $row figure]] {
                    set mark [expr {[judge $row $value] eq "met" ? " " : "*"}]
                    append line [format " %9.4g%s" $value $mark]
                    if {$mark eq "*"} { incr missed }
                }
            }
            puts $line
        }
    }
    puts "corners: [join $benches {, }] at [llength $process] corners, $missed outside (*)"
    return $missed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh bench/corners.tcl BENCH ..."
        exit 2
    }
    if {[catch {corners::main $argv} missed]} {
        puts stderr $missed
        exit 1
    }
    exit [expr {$missed > 0}]
}
