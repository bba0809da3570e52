# =============================================================================
# route.tcl  Global and detailed routing
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

flow::open_step 4_place

# Pins are li1 shapes on track crossings, and signals route from met1 up.
set_routing_layers -signal met1-met4
global_route -congestion_iterations 30
detailed_route -output_drc [flow::path 5_route_drc.rpt] -verbose 0

# A route with violations left stops the flow here, ahead of signoff's DRC.
if {[file size [flow::path 5_route_drc.rpt]] > 0} {
    error "route: detailed routing left violations in build/block/5_route_drc.rpt"
}

flow::close_step 5_route
