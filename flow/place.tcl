# Placement
source flow/common.tcl
afra_read_step 3_pdn

set_routing_layers -signal Metal2-Metal5
global_placement -density [afra_number AFRA_DENSITY] -skip_io
detailed_placement
check_placement -verbose
afra_write_step 4_place
