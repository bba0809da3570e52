# =============================================================================
# gds.tcl  The routed block's GDS, from the cells' layouts and the DEF
# =============================================================================

# Magic keeps its own options in argv, so the block comes by environment, and
# the shared settings need nothing of OpenROAD until a proc is called.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc build {} {
    drc off
    gds readonly false
    addpath [file join $flow::root build mag]

    # the cells as drawn, then the vias of the kit's technology LEF
    foreach cell $flow::cells {
        load $cell -silent
    }
    lef read $flow::tlef

    load $flow::name -silent
    def read [flow::path 6_final.def]
    select top cell
    gds write [flow::path 6_final.gds]
    puts "gds: wrote build/block/6_final.gds"
}

if {[catch build message]} {
    puts stderr "gds: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
