# =============================================================================
# taps.tcl  Well taps and end caps of dsm_tap_1
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

flow::open_step 1_floorplan

# The distance comes from the tap datasheet (finding R1): tapcell puts taps at
# it in the first and last rows and at twice it elsewhere, and the end caps
# serve the row starts.
tapcell -distance $block(tap_distance) \
    -tapcell_master dsm_tap_1 \
    -endcap_master  dsm_tap_1

flow::close_step 2_taps
