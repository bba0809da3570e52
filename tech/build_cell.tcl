# =============================================================================
# build_cell.tcl  Draw one dsm cell in Magic and write its views
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech dsm_template.tcl]

# Magic keeps its own options in argv, so the cell and step come by environment.
set name   $env(DSM_CELL)
set folder $env(DSM_BUILD)
set step   $env(DSM_STEP)

switch -- $step {
    draw {
        source [file join $root cells $name $name.tcl]
        set script {$name; dsm::emit_magic; dsm::save_layout $folder}
    }
    views {
        set script {dsm::write_views $name $folder}
    }
    default {
        puts stderr "build_cell: unknown step '$step'"
        exit 1
    }
}

if {[catch $script message]} {
    puts stderr "build_cell: $name: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
