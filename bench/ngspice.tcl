# =============================================================================
# ngspice.tcl  Run folders, parallel runs and printed figures
# =============================================================================

namespace eval ngspice {
    variable running 0
    variable runs    0
    variable results
}

# -----------------------------------------------------------------------------
# Models
# -----------------------------------------------------------------------------

proc ngspice::model_library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no model library at $path"
    }
    return $path
}

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

# Each run has its own folder, with a .spiceinit that keeps ngspice to one
# thread, because HOME may hold none.
proc ngspice::prepare_run {folder name text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# -----------------------------------------------------------------------------
# Parallel runs
# -----------------------------------------------------------------------------

proc ngspice::start_run {path} {
    variable running
    variable runs
    variable results
    set here [pwd]
    cd [file dirname $path]
    set failed [catch {open |[list ngspice -b [file tail $path] 2>@1] r} channel]
    cd $here
    if {$failed} {
        set results($path,output) "ngspice did not start: $channel"
        set results($path,status) 1
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ngspice::collect $channel $path]
    incr running
    incr runs
}

proc ngspice::collect {channel path} {
    variable running
    variable results
    append results($path,output) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set results($path,status) [catch {close $channel} message]
    set log [open [file rootname $path].out w]
    puts -nonewline $log $results($path,output)
    close $log
    incr running -1
}

# Runs each deck in its own folder, at most limit at once, and gives a dict of
# deck path to output. Every failed run is listed before the error.
proc ngspice::run_decks {paths limit} {
    variable running
    variable results
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    array unset results
    foreach path $paths {
        set results($path,output) ""
    }
    set queue $paths
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $limit} {
            set queue [lassign $queue path]
            start_run $path
        }
        if {$running} {
            vwait ::ngspice::running
        }
    }

    set outputs [dict create]
    set problems {}
    foreach path $paths {
        set output $results($path,output)
        if {$results($path,status)} {
            set lines [lsearch -all -inline -not -exact [split $output \n] ""]
            lappend problems "$path: ngspice failed: [join [lrange $lines end-2 end] { / }]"
        } else {
            dict set outputs $path $output
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $outputs
}

# -----------------------------------------------------------------------------
# Printed figures
# -----------------------------------------------------------------------------

# Gives each name with every value printed under it. Any error line fails the
# run, even when every figure was printed, and so does a vector that the
# control block names and ngspice lacks, which it reports as a warning only.
proc ngspice::figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp -nocase {^\s*warning from checkvalid} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
        foreach name $names {
            if {![regexp "^\\s*$name\\s*=" $line]} { continue }
            if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]
                    || ![string is double -strict $value]
                    || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                error "garbled line '[string trim $line]'"
            }
            dict lappend figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name"
        }
    }
    return $figures
}
