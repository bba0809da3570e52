# =============================================================================
# place.tcl  Pins, global and detailed placement
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

flow::open_step 3_pdn

# The pins go where a first placement without them puts their cells.
global_placement -density $block(density) -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $block(density)
detailed_placement
optimize_mirroring
check_placement -verbose

flow::close_step 4_place
