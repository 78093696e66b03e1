* afra_th34w2ss_1 schematic: semi-static TH34w2, A weighted 2, with a
* long-channel keeper

.subckt afra_th34w2ss_1 A B C D Z VDD VSS
* set, A(B + C + D) + BCD
XMN1 X A n1 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN3 n1 C VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN4 n1 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN5 X B n2 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN6 n2 C n3 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN7 n3 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* reset, all inputs low, on the template's full PMOS finger
XMP1 X A p1 VDD sg13_lv_pmos w=1.04u l=0.13u
XMP2 p1 B p2 VDD sg13_lv_pmos w=1.04u l=0.13u
XMP3 p2 C p3 VDD sg13_lv_pmos w=1.04u l=0.13u
XMP4 p3 D VDD VDD sg13_lv_pmos w=1.04u l=0.13u
* keeper, a weak inverter from Z back onto X
XMN8 X Z VSS VSS sg13_lv_nmos w=0.15u l=2.0u
XMP5 X Z VDD VDD sg13_lv_pmos w=0.15u l=2.0u
* output inverter
XMN9 Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP6 Z X VDD VDD sg13_lv_pmos w=1.04u l=0.13u
.ends afra_th34w2ss_1
