# =============================================================================
# judge.tcl  Gate of the block flow on Liberty limits and antennas
# =============================================================================

namespace eval judge {
    variable checks {slew capacitance}
}

# Reads the report of limits_report.tcl into a dict: corner to check to
# {pin limit value slack}, and antennas to the count.
proc judge::parse {text} {
    variable checks
    set result  [dict create]
    set corner  ""
    set check   ""
    set ended   0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(Pin\s+Limit|-+$)} $line]} { continue }
        if {$ended} {
            error "judge: a line after the end: '$line'"
        }
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {[dict exists $result corners $corner]} {
                error "judge: corner $corner is reported twice"
            }
            dict set result corners $corner {}
            set check ""
        } elseif {[regexp {^max (slew|capacitance)$} $line -> check]} {
            if {$corner eq ""} {
                error "judge: max $check before any corner"
            }
        } elseif {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\((MET|VIOLATED)\)$} $line -> pin limit value slack verdict]} {
            if {$check eq "" || [dict exists $result corners $corner $check]} {
                error "judge: unexpected pin line '$line'"
            }
            foreach number [list $limit $value $slack] {
                if {![string is double -strict $number] || $number != $number} {
                    error "judge: garbled line '$line'"
                }
            }
            dict set result corners $corner $check [list $pin $limit $value $slack $verdict]
        } elseif {[regexp {^antenna_violations (\d+)$} $line -> count]} {
            dict set result antennas $count
        } elseif {$line eq "end"} {
            set ended 1
        } else {
            error "judge: garbled line '$line'"
        }
    }
    if {!$ended} {
        error "judge: the report has no end, so it is cut short"
    }
    if {![dict exists $result corners] || ![dict size [dict get $result corners]]} {
        error "judge: the report has no corner"
    }
    dict for {name found} [dict get $result corners] {
        foreach check $checks {
            if {![dict exists $found $check]} {
                error "judge: corner $name has no max $check line"
            }
        }
    }
    if {![dict exists $result antennas]} {
        error "judge: the report has no antenna count"
    }
    return $result
}

# Failures of a parsed report, one sentence each; none means the gate passes.
proc judge::failures {result corners} {
    variable checks
    set failures {}
    foreach corner $corners {
        if {![dict exists $result corners $corner]} {
            lappend failures "corner $corner is not reported"
            continue
        }
        foreach check $checks {
            lassign [dict get $result corners $corner $check] pin limit value slack verdict
            if {$verdict ne "MET" || $slack < 0 || $value > $limit} {
                lappend failures "max $check at $corner: $pin has $value against $limit"
            }
        }
    }
    set count [dict get $result antennas]
    if {$count > 0} {
        lappend failures "check_antennas found $count violations"
    }
    return $failures
}

# Greatest ratio of a net's load to max_capacitance over the corners
proc judge::load_ratio {result} {
    set worst ""
    dict for {corner found} [dict get $result corners] {
        lassign [dict get $found capacitance] pin limit value
        if {$limit <= 0} {
            error "judge: max_capacitance of $pin is $limit"
        }
        set ratio [expr {double($value) / $limit}]
        if {$worst eq "" || $ratio > [lindex $worst 0]} {
            set worst [list $ratio $pin $corner]
        }
    }
    return $worst
}

proc judge::main {path corners} {
    if {![file readable $path]} {
        error "judge: no report $path"
    }
    set channel [open $path]
    set result [parse [read $channel]]
    close $channel
    lassign [load_ratio $result] ratio pin corner
    puts [format "judge: worst load %.3f of max_capacitance, on %s at %s" $ratio $pin $corner]
    set failures [failures $result $corners]
    foreach failure $failures {
        puts "judge: $failure"
    }
    if {[llength $failures]} {
        error "judge: the block breaks [llength $failures] limits"
    }
    puts "judge: slews and capacitances within the Liberty limits at [join $corners {, }], no antenna violation"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh block/flow/judge.tcl REPORT CORNER ..."
        exit 2
    }
    if {[catch {judge::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
