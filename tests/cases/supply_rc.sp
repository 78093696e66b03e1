* Test case: a 1 kOhm and 1 pF step for the peak hand check in tests/wavefront.test.
* The run defines vdd before this deck. vstep rises to vdd in 1 ps at 1 ns and falls to vdd/2 at 11 ns,
* so it feeds vdd/R at first and takes back (vdd/2)/R after its fall, both within 0.1% for a 1 ns time constant.

vstep step 0 PWL(0 0 1n 0 1.001n {vdd} 11n {vdd} 11.001n {vdd/2})
r1 step top 1k
c1 top 0 1p

.tran 1p 21n 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata wavefront.dat v(top) i(vstep)
.endc
