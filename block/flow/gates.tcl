# =============================================================================
# gates.tcl  Routed parasitics, Liberty limits and antennas
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] limits_report.tcl]

flow::open_step 6_final

# parasitics of the routed wires, with the kit flow's extraction rules
if {![info exists ::env(FLOW_HOME)]} {
    error "gates: FLOW_HOME is not set, so the OpenRCX rules of sky130hd cannot be found"
}
set rules [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
if {![file readable $rules]} {
    error "gates: no OpenRCX rules at $rules"
}
extract_parasitics -ext_model_file $rules
write_spef [flow::path 6_final.spef]
read_spef  [flow::path 6_final.spef]

check_antennas -report_file [flow::path antenna.rpt]
limits_report [flow::path limits.rpt] [dict keys $flow::libs] [ant::antenna_violation_count]

# worst path of each corner, for the block's datasheet
foreach corner [dict keys $flow::libs] {
    sta::redirect_file_begin [flow::path worst_$corner.rpt]
    report_checks -unconstrained -corner $corner -format full -digits 3 -fields {slew cap}
    sta::redirect_file_end
}
# worst path from an MR bit to the product's MSB, read again by path_sum.tcl
if {[info exists block(msb_from)]} {
    foreach corner [dict keys $flow::libs] {
        sta::redirect_file_begin [flow::path msb_$corner.rpt]
        report_checks -unconstrained -corner $corner -from [get_ports $block(msb_from)] \
            -to [get_ports $block(msb_to)] -format full -digits 3 -fields {slew cap input_pins}
        sta::redirect_file_end
    }
}
report_design_area
report_wire_length -net * -summary
