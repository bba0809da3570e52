# =============================================================================
# all.tcl  Runs every tcltest suite and holds the listed misses
# =============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Suites that call signoff need the project root as their folder.
cd $root

# -----------------------------------------------------------------------------
# Listed misses
# -----------------------------------------------------------------------------

# Each row of tests/misses is a test name and the reason it still fails. Such a
# test runs and is printed, and fails CI only once it passes, when its row
# must go.
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "tests/misses line $number has a name but no reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# -----------------------------------------------------------------------------
# Suites
# -----------------------------------------------------------------------------

set misses  [read_misses [file join $here misses]]
set passed  0
set failed  0
set missed  0
set broken  {}
set fixed   {}

foreach suite [lsort [glob -directory $here *.test]] {
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $suite -verbose pe 2>@1} output]
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    set counts [regexp -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$counts eq ""} {
        puts $output
        puts "[file tail $suite]: no tcltest summary, the suite did not finish"
        lappend broken [file tail $suite]
        continue
    }
    lassign $counts -> total pass skip fail
    if {$skip > 0} {
        lappend broken "[file tail $suite] skipped $skip"
    }
    incr passed $pass
    set names [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    foreach {-> name} $names {
        if {[dict exists $misses $name]} {
            incr missed
            puts "listed miss  $name  [dict get $misses $name]"
        } else {
            incr failed
            lappend broken $name
        }
    }
    foreach name [dict keys $misses] {
        if {[regexp -line "^\\+\\+\\+\\+ $name PASSED" $output]} {
            lappend fixed $name
        }
    }
    if {$fail > 0 && [llength $names] / 2 != $fail} {
        lappend broken "[file tail $suite] failed $fail but named [expr {[llength $names] / 2}]"
    }
    puts "[format %-28s [file tail $suite]] $total tests, $pass passed, $fail failed, $seconds s"
    if {$status && $fail == 0} {
        puts $output
        lappend broken "[file tail $suite] exited with an error"
    }
}

# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

foreach name $fixed {
    puts "listed miss $name passes now: remove its row from tests/misses"
}
foreach item $broken {
    puts "failed: $item"
}
puts "$passed passed, $failed failed"
if {[llength $broken] || [llength $fixed]} {
    exit 1
}
