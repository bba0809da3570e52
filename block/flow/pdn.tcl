# =============================================================================
# pdn.tcl  Follow-pin rails on met1 and straps on met4
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

flow::open_step 2_taps

add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND

# The follow-pins lie on the cells' own rails, 0.96 um of met1 on every row edge.
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.96 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch 27.60 -offset 13.80
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

flow::close_step 3_pdn
