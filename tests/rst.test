# =============================================================================
# rst.test  Tests of the reStructuredText table writer
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench rst.tcl]

test rst-1.1 {each column is as wide as its longest entry} -body {
    join [rst::table {Corner "Swing (%)"} {{tt 100.00} {fs 99.52}}] \n
} -result {======  =========
Corner  Swing (%)
======  =========
tt      100.00
fs      99.52
======  =========}

test rst-1.2 {an entry longer than its heading widens the column} -body {
    lindex [rst::table {W Figure} {{0.420 {Leakage when !A&!B}}}] 0
} -result {=====  ==================}

test rst-1.3 {a row short of an entry fails} -body {
    rst::table {Corner Swing} {{tt}}
} -returnCodes error -result {rst: row 'tt' has 1 entries for 2 columns}

cleanupTests
