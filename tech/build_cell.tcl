# =============================================================================
# build_cell.tcl  Draw one dsm cell in Magic and write its views
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech dsm_template.tcl]

# Magic keeps its own options in argv, so the cell comes by environment.
set name   $env(DSM_CELL)
set folder $env(DSM_BUILD)
source [file join $root cells $name $name.tcl]

if {[catch {$name; dsm::emit_magic; dsm::write_views $folder} message]} {
    puts stderr "build_cell: $name: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
