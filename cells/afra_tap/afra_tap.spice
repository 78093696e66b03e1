* afra_tap schematic: ties only, no devices

.subckt afra_tap VDD VSS
.ends afra_tap
