# =============================================================================
# common.tcl  Settings and libraries of every flow step
# =============================================================================

namespace eval flow {
    variable root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable name  $::env(BLOCK)
    variable out   [file join $root build block]
    variable tlef  [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    variable cells {dsm_inv_2 dsm_buf_4 dsm_xnor2_2 dsm_xor2_2 dsm_and2_2 dsm_fa_2 dsm_tie_1 dsm_tap_1
                   dsm_fill_1}
    variable libs  [list \
        tt [file join $root lib dsm_tt_025C_0v50.lib] \
        ss [file join $root lib dsm_ss_025C_0v50.lib]]
}
source [file join $flow::root block $flow::name settings.tcl]

proc flow::path {file} {
    variable out
    return [file join $out $file]
}

# Technology and cell LEF, and both Liberty corners
proc flow::read_libraries {} {
    variable root
    variable tlef
    variable cells
    variable libs
    read_lef $tlef
    read_lef [file join $root tech dsm_site.lef]
    foreach cell $cells {
        read_lef [file join $root cells $cell $cell.lef]
    }
    define_corners {*}[dict keys $libs]
    dict for {corner path} $libs {
        read_liberty -corner $corner $path
    }
}

# The database of the step before, with libraries and constraints
proc flow::open_step {step} {
    variable root
    global block
    read_libraries
    read_db [path $step.odb]
    read_sdc [file join $root $block(sdc)]
}

proc flow::close_step {step} {
    write_db [path $step.odb]
    puts "flow: wrote build/block/$step.odb"
}
