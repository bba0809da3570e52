# =============================================================================
# fill.tcl  Fillers, and the routed views
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

flow::open_step 5_route

filler_placement dsm_fill_1
check_placement -verbose

write_def     [flow::path 6_final.def]
write_verilog [flow::path 6_final.v]
flow::close_step 6_final
