# =============================================================================
# floorplan.tcl  Rows of dsm_site and routing tracks
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

flow::read_libraries
read_verilog [file join $flow::root $block(netlist)]
link_design $block(top)
read_sdc [file join $flow::root $block(sdc)]

initialize_floorplan -site dsm_site \
    -utilization  $block(utilisation) \
    -aspect_ratio $block(aspect) \
    -core_space   $block(core_space)

# tracks of the kit's layers on the template's grid
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

flow::close_step 1_floorplan
