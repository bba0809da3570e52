# =============================================================================
# gds.tcl  The routed block's GDS, from the cells' layouts and the DEF
# =============================================================================

# Magic keeps its own options in argv, so the block comes by environment.
set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set block $env(BLOCK)
set out   [file join $root build block]
set cells {dsm_inv_2 dsm_xnor2_2 dsm_and2_2 dsm_tie_1 dsm_tap_1 dsm_fill_1}

proc build {} {
    global root block out cells env
    drc off
    gds readonly false
    addpath [file join $root build mag]

    # the cells as drawn, then the vias of the kit's technology LEF
    foreach cell $cells {
        load $cell -silent
    }
    lef read [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]

    load $block -silent
    def read [file join $out 6_final.def]
    select top cell
    gds write [file join $out 6_final.gds]
    puts "gds: wrote build/block/6_final.gds"
}

if {[catch build message]} {
    puts stderr "gds: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
