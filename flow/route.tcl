# Routing
source flow/common.tcl
afra_read_step 5_fill

# route signals on Metal2 to Metal5 from the cells' Metal1 pins
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc [file join $run 6_route_drc.rpt] -verbose 1

# stop on any violation that the router leaves
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    afra_flow_fail "detailed routing left $violations violations; see [file join $run 6_route_drc.rpt]"
}
puts "afra flow: detailed routing left no violation"

report_design_area
report_cell_usage
afra_write_step 6_route
write_def [file join $run 6_route.def]
write_verilog [file join $run $block.v]
