# =============================================================================
# limits.tcl  Tables of the specification's limits file
# =============================================================================

namespace eval limits {}

# Gives each [[header]] table of a TOML file as a dict of its keys. Values keep
# their text, with the quotes of a plain string taken off.
proc limits::blocks {path header} {
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set opening "\[\[$header\]\]"
    set blocks {}
    foreach block [regexp -all -inline -line -indices "^\\\[\\\[$header\\\]\\\]\\s*\$" $text] {
        lassign $block start
        set rest [string range $text [expr {$start + [string length $opening]}] end]
        set next [string first "\n\[" $rest]
        if {$next >= 0} { set rest [string range $rest 0 $next] }
        set table [dict create]
        foreach line [split $rest "\n"] {
            if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
                dict set table $key [string trim $value {"}]
            }
        }
        lappend blocks $table
    }
    return $blocks
}
