# =============================================================================
# picture.tcl  A picture of the routed block for its datasheet
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

flow::open_step 6_final

save_image -resolution 0.3 [file join $flow::root block $flow::name $flow::name.png]
