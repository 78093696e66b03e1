* afra_th23s_1 schematic: static TH23

.subckt afra_th23s_1 A B C Z VDD VSS
* set, AB + C(A + B)
XMN1 X B n1 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN2 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN3 X C n2 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN4 n2 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN5 n2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* hold1, Z high and any input high
XMN6 X Z h1 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN7 h1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN8 h1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN9 h1 C VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* reset, all inputs low
XMP1 X A p1 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP2 p1 B p2 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP3 p2 C VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* hold0, Z low and the set function false: (A' + B')(C' + A'B')
XMP4 X Z q1 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP5 q1 A q2 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP6 q1 B q2 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP7 q2 C VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XMP8 q2 A q3 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP9 q3 B VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* output inverter
XMN10 Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP10 Z X VDD VDD sg13_lv_pmos w=1.04u l=0.13u
.ends afra_th23s_1
