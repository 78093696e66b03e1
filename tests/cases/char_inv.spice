* stand-in for an extracted afra_inv_1, for characteriser tests
.subckt afra_inv_1 A Z VDD VSS
X0 Z A VDD VDD sg13_lv_pmos w=1.04u l=0.13u
X1 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends afra_inv_1
