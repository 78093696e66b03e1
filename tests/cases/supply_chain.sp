* Test case: eight afra_inv_1 stages, each loaded with cload, for the charge hand check in tests/wavefront.test.
* The run defines period, vdd and cload and includes the models and afra_inv_1 before this deck.
* Every stage charges its load from vchain once a period, so the charge drawn is near 8 x cload x vdd.

vchain vdd_chain 0 {vdd}
vin n0 0 PULSE(0 {vdd} {period/4} 20p 20p {period/2-20p} {period})

x1 n0 n1 vdd_chain 0 afra_inv_1
x2 n1 n2 vdd_chain 0 afra_inv_1
x3 n2 n3 vdd_chain 0 afra_inv_1
x4 n3 n4 vdd_chain 0 afra_inv_1
x5 n4 n5 vdd_chain 0 afra_inv_1
x6 n5 n6 vdd_chain 0 afra_inv_1
x7 n6 n7 vdd_chain 0 afra_inv_1
x8 n7 n8 vdd_chain 0 afra_inv_1

c1 n1 0 {cload}
c2 n2 0 {cload}
c3 n3 0 {cload}
c4 n4 0 {cload}
c5 n5 0 {cload}
c6 n6 0 {cload}
c7 n7 0 {cload}
c8 n8 0 {cload}

.tran 5p {10*period} 0 5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata wavefront.dat v(n8) i(vchain)
.endc
