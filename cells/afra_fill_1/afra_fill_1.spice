* afra_fill_1 schematic: rails and wells only, no devices

.subckt afra_fill_1 VDD VSS
.ends afra_fill_1
