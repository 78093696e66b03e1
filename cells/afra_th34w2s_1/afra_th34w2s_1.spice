* afra_th34w2s_1 schematic: static TH34w2, A weighted 2

.subckt afra_th34w2s_1 A B C D Z VDD VSS
* set, A(B + C + D) + BCD
XMN1 X A n1 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN3 n1 C VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN4 n1 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN5 X B n2 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN6 n2 C n3 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN7 n3 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* hold1, Z high and any input high
XMN8 X Z h1 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN9 h1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN10 h1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN11 h1 C VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN12 h1 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* reset, all inputs low
XMP1 X A p1 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP2 p1 B p2 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP3 p2 C p3 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP4 p3 D VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* hold0, Z low and the set function false, drawn as the mirror of the set
* network: A'(B' + C' + D') + B'C'D', the same function as
* (A' + B'C'D')(B' + C' + D')
XMP5 X Z q1 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP6 q1 A q2 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP7 q2 B VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XMP8 q2 C VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XMP9 q2 D VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XMP10 q1 B q3 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP11 q3 C q4 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP12 q4 D VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* output inverter
XMN13 Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP13 Z X VDD VDD sg13_lv_pmos w=1.04u l=0.13u
.ends afra_th34w2s_1
