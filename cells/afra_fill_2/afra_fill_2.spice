* afra_fill_2 schematic: rails and wells only, no devices

.subckt afra_fill_2 VDD VSS
.ends afra_fill_2
