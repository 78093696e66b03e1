* afra_th23ss_1 schematic: semi-static TH23 with a long-channel keeper

.subckt afra_th23ss_1 A B C Z VDD VSS
* set, AB + C(A + B)
XMN1 X B j VSS sg13_lv_nmos w=0.50u l=0.13u
XMN2 j A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN3 m C VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN4 X A m VSS sg13_lv_nmos w=0.50u l=0.13u
XMN5 X B m VSS sg13_lv_nmos w=0.50u l=0.13u
* reset, all inputs low, on the template's full PMOS finger
XMP1 X B p1 VDD sg13_lv_pmos w=1.04u l=0.13u
XMP2 p1 A p2 VDD sg13_lv_pmos w=1.04u l=0.13u
XMP3 p2 C VDD VDD sg13_lv_pmos w=1.04u l=0.13u
* keeper, a weak inverter from Z back onto X
XMN6 X Z VSS VSS sg13_lv_nmos w=0.15u l=2.0u
XMP4 X Z VDD VDD sg13_lv_pmos w=0.15u l=2.0u
* output inverter
XMN7 Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 Z X VDD VDD sg13_lv_pmos w=1.04u l=0.13u
.ends afra_th23ss_1
