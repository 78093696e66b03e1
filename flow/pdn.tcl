# Power grid
source flow/common.tcl
afra_read_step 2_tapcell

# connect the cells' supply pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# keep straps off Metal2 and Metal3, because the detailed placer keeps a
# cell with Metal1 signal pins out from under a Metal2 strap (design
# review, P4)
define_pdn_grid -name grid -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid grid -layer Metal1 -width 0.30 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.00 -pitch 20.16 -offset 4.80
add_pdn_stripe -grid grid -layer Metal5 -width 1.00 -pitch 20.16 -offset 4.80
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
pdngen
afra_write_step 3_pdn
