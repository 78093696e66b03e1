* afra_inv_1 schematic

.subckt afra_inv_1 A Z VDD VSS
XMN Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Z A VDD VDD sg13_lv_pmos w=1.04u l=0.13u
.ends afra_inv_1
