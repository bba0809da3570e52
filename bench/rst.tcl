# =============================================================================
# rst.tcl  Simple tables of reStructuredText
# =============================================================================

namespace eval rst {}

# Lines of a simple table whose columns are as wide as their longest entry
proc rst::table {headings rows} {
    set widths [lmap heading $headings {string length $heading}]
    foreach row $rows {
        if {[llength $row] != [llength $headings]} {
            error "rst: row '$row' has [llength $row] entries for [llength $headings] columns"
        }
        set index 0
        foreach entry $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $entry])}]
            incr index
        }
    }
    set rule  [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [concat [list $headings] $rows] {
        set entries {}
        foreach entry $row width $widths {
            lappend entries [format "%-*s" $width $entry]
        }
        lappend lines [string trimright [join $entries "  "]]
        if {[llength $lines] == 2} { lappend lines $rule }
    }
    lappend lines $rule
    return $lines
}
