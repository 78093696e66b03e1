* adder4_static with one net left out of the instance on line 5
* (the supply VSS of xfa0_co1)

.subckt adder4_static X0[0] X1[0] Y0[0] Y1[0] CI0 CI1 KI RST S0[0] S1[0] CO0 CO1 VDD VSS
xfa0_co1 X1[0] Y1[0] CI1 co1_0 VDD afra_th23s_1
.ends adder4_static
