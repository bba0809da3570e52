# =============================================================================
# dsm_fill_1.tcl  Layout of the one-site filler
# =============================================================================

# The template alone: rails with their li1 straps and contacts, both wells,
# the implants and the marker. A gap of one or two sites with no n-well would
# break the 1.27 um n-well spacing between its neighbours.
proc dsm_fill_1 {} {
    dsm::cell_begin dsm_fill_1 0.46
}
