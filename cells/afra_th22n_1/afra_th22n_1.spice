* afra_th22n_1 schematic: TH22 C-element with reset to NULL

.subckt afra_th22n_1 A B RST Z VDD VSS
* set, A and B high
XMN1 X A n1 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN2 n1 B nf VSS sg13_lv_nmos w=0.50u l=0.13u
* hold1, Z high and either input high
XMN3 X Z h1 VSS sg13_lv_nmos w=0.50u l=0.13u
XMN4 h1 A nf VSS sg13_lv_nmos w=0.50u l=0.13u
XMN5 h1 B nf VSS sg13_lv_nmos w=0.50u l=0.13u
* reset cuts the set and hold1 paths
XMN6 nf RSTB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* reset, A and B low
XMP1 X B p1 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP2 p1 A VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* hold0, Z low and either input low
XMP3 q1 Z VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XMP4 X A q1 VDD sg13_lv_pmos w=0.70u l=0.13u
XMP5 X B q1 VDD sg13_lv_pmos w=0.70u l=0.13u
* RST forces the internal node high
XMP6 X RSTB VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* RST inverter
XMN7 RSTB RST VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP7 RSTB RST VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* output inverter
XMN8 Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP8 Z X VDD VDD sg13_lv_pmos w=1.04u l=0.13u
.ends afra_th22n_1
