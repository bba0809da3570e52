# =============================================================================
# settings.tcl  Flow settings of the Booth multiplier block
# =============================================================================

set block(top)          mult
set block(netlist)      block/mult/mult.v
set block(sdc)          block/mult/mult.sdc
set block(utilisation)  40
set block(aspect)       1.0
set block(core_space)   {5.44 5.44 2.76 2.76}
set block(density)      0.55
set block(tap_distance) 14.26
set block(msb_from)     {MR[*]}
set block(msb_to)       {P[15]}
