# =============================================================================
# mult.sdc  Conditions of the Booth multiplier block
# =============================================================================

# The block has no clock. Each input is driven by a dsm_inv_2 of the corner's
# Liberty, and each output carries four dsm_inv_2 inputs, the load of the
# library's levels benches.
set_driving_cell -lib_cell dsm_inv_2 -pin Y [all_inputs]
set_load 17.795 [all_outputs]
