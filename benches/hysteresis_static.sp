* hysteresis_static: static threshold gates under every minimal set, release order and set below the threshold
* Written by benches/hysteresis.tcl (make benches); change the generator, not this file.

vss vss 0 0

* afra_th22n_1, on its own supply
vdd_th22n vdd_th22n 0 {vdd}
va_th22n a_th22n 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} 7e-09 {vdd} 7.161e-09 0 2.2e-08 0 2.2161e-08 {vdd}
+ 3.7e-08 {vdd} 3.7161e-08 0 4.2e-08 0 4.2161e-08 {vdd} 5.2e-08 {vdd} 5.2161e-08 0 )
vb_th22n b_th22n 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} 1.7e-08 {vdd} 1.7161e-08 0 2.2e-08 0 2.2161e-08 {vdd}
+ 2.7e-08 {vdd} 2.7161e-08 0 5.7e-08 0 5.7161e-08 {vdd} 6.7e-08 {vdd} 6.7161e-08 0 )
xth22n a_th22n b_th22n vss z_th22n vdd_th22n vss afra_th22n_1
cz_th22n z_th22n 0 2.34e-14
idisturb_th22n 0 xth22n.x pwl( 0 -2e-06 2e-09 -2e-06 2.161e-09 2e-06 1.7e-08 2e-06 1.7161e-08 -2e-06
+ 2.2e-08 -2e-06 2.2161e-08 2e-06 3.7e-08 2e-06 3.7161e-08 -2e-06 )

* afra_th23s_1, on its own supply
vdd_th23s vdd_th23s 0 {vdd}
va_th23s a_th23s 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} 7e-09 {vdd} 7.161e-09 0 2.2e-08 0 2.2161e-08 {vdd}
+ 3.7e-08 {vdd} 3.7161e-08 0 4.2e-08 0 4.2161e-08 {vdd} 4.7e-08 {vdd} 4.7161e-08 0 6.2e-08 0
+ 6.2161e-08 {vdd} 7.7e-08 {vdd} 7.7161e-08 0 1.22e-07 0 1.22161e-07 {vdd} 1.32e-07 {vdd} 1.32161e-07 0 )
vb_th23s b_th23s 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} 1.7e-08 {vdd} 1.7161e-08 0 2.2e-08 0 2.2161e-08 {vdd}
+ 2.7e-08 {vdd} 2.7161e-08 0 8.2e-08 0 8.2161e-08 {vdd} 8.7e-08 {vdd} 8.7161e-08 0 1.02e-07 0
+ 1.02161e-07 {vdd} 1.17e-07 {vdd} 1.17161e-07 0 1.37e-07 0 1.37161e-07 {vdd} 1.47e-07 {vdd}
+ 1.47161e-07 0 )
vc_th23s c_th23s 0 pwl( 0 0 4.2e-08 0 4.2161e-08 {vdd} 5.7e-08 {vdd} 5.7161e-08 0 6.2e-08 0
+ 6.2161e-08 {vdd} 6.7e-08 {vdd} 6.7161e-08 0 8.2e-08 0 8.2161e-08 {vdd} 9.7e-08 {vdd} 9.7161e-08 0
+ 1.02e-07 0 1.02161e-07 {vdd} 1.07e-07 {vdd} 1.07161e-07 0 1.52e-07 0 1.52161e-07 {vdd} 1.62e-07 {vdd}
+ 1.62161e-07 0 )
xth23s a_th23s b_th23s c_th23s z_th23s vdd_th23s vss afra_th23s_1
cz_th23s z_th23s 0 2.34e-14
idisturb_th23s 0 xth23s.x pwl( 0 -2e-06 2e-09 -2e-06 2.161e-09 2e-06 1.7e-08 2e-06 1.7161e-08 -2e-06
+ 2.2e-08 -2e-06 2.2161e-08 2e-06 3.7e-08 2e-06 3.7161e-08 -2e-06 4.2e-08 -2e-06 4.2161e-08 2e-06
+ 5.7e-08 2e-06 5.7161e-08 -2e-06 6.2e-08 -2e-06 6.2161e-08 2e-06 7.7e-08 2e-06 7.7161e-08 -2e-06
+ 8.2e-08 -2e-06 8.2161e-08 2e-06 9.7e-08 2e-06 9.7161e-08 -2e-06 1.02e-07 -2e-06 1.02161e-07 2e-06
+ 1.17e-07 2e-06 1.17161e-07 -2e-06 )

* afra_th34w2s_1, on its own supply
vdd_th34w2s vdd_th34w2s 0 {vdd}
va_th34w2s a_th34w2s 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} 7e-09 {vdd} 7.161e-09 0 2.2e-08 0 2.2161e-08 {vdd}
+ 3.7e-08 {vdd} 3.7161e-08 0 4.2e-08 0 4.2161e-08 {vdd} 4.7e-08 {vdd} 4.7161e-08 0 6.2e-08 0
+ 6.2161e-08 {vdd} 7.7e-08 {vdd} 7.7161e-08 0 8.2e-08 0 8.2161e-08 {vdd} 8.7e-08 {vdd} 8.7161e-08 0
+ 1.02e-07 0 1.02161e-07 {vdd} 1.17e-07 {vdd} 1.17161e-07 0 3.02e-07 0 3.02161e-07 {vdd} 3.12e-07 {vdd}
+ 3.12161e-07 0 )
vb_th34w2s b_th34w2s 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} 1.7e-08 {vdd} 1.7161e-08 0 2.2e-08 0
+ 2.2161e-08 {vdd} 2.7e-08 {vdd} 2.7161e-08 0 1.22e-07 0 1.22161e-07 {vdd} 1.27e-07 {vdd} 1.27161e-07 0
+ 1.52e-07 0 1.52161e-07 {vdd} 1.57e-07 {vdd} 1.57161e-07 0 1.82e-07 0 1.82161e-07 {vdd} 1.97e-07 {vdd}
+ 1.97161e-07 0 2.12e-07 0 2.12161e-07 {vdd} 2.37e-07 {vdd} 2.37161e-07 0 2.42e-07 0 2.42161e-07 {vdd}
+ 2.57e-07 {vdd} 2.57161e-07 0 2.72e-07 0 2.72161e-07 {vdd} 2.97e-07 {vdd} 2.97161e-07 0 3.17e-07 0
+ 3.17161e-07 {vdd} 3.27e-07 {vdd} 3.27161e-07 0 3.62e-07 0 3.62161e-07 {vdd} 3.72e-07 {vdd}
+ 3.72161e-07 0 3.77e-07 0 3.77161e-07 {vdd} 3.87e-07 {vdd} 3.87161e-07 0 )
vc_th34w2s c_th34w2s 0 pwl( 0 0 4.2e-08 0 4.2161e-08 {vdd} 5.7e-08 {vdd} 5.7161e-08 0 6.2e-08 0
+ 6.2161e-08 {vdd} 6.7e-08 {vdd} 6.7161e-08 0 1.22e-07 0 1.22161e-07 {vdd} 1.37e-07 {vdd} 1.37161e-07 0
+ 1.52e-07 0 1.52161e-07 {vdd} 1.77e-07 {vdd} 1.77161e-07 0 1.82e-07 0 1.82161e-07 {vdd} 1.87e-07 {vdd}
+ 1.87161e-07 0 2.12e-07 0 2.12161e-07 {vdd} 2.17e-07 {vdd} 2.17161e-07 0 2.42e-07 0 2.42161e-07 {vdd}
+ 2.67e-07 {vdd} 2.67161e-07 0 2.72e-07 0 2.72161e-07 {vdd} 2.87e-07 {vdd} 2.87161e-07 0 3.32e-07 0
+ 3.32161e-07 {vdd} 3.42e-07 {vdd} 3.42161e-07 0 3.62e-07 0 3.62161e-07 {vdd} 3.72e-07 {vdd}
+ 3.72161e-07 0 3.92e-07 0 3.92161e-07 {vdd} 4.02e-07 {vdd} 4.02161e-07 0 )
vd_th34w2s d_th34w2s 0 pwl( 0 0 8.2e-08 0 8.2161e-08 {vdd} 9.7e-08 {vdd} 9.7161e-08 0 1.02e-07 0
+ 1.02161e-07 {vdd} 1.07e-07 {vdd} 1.07161e-07 0 1.22e-07 0 1.22161e-07 {vdd} 1.47e-07 {vdd}
+ 1.47161e-07 0 1.52e-07 0 1.52161e-07 {vdd} 1.67e-07 {vdd} 1.67161e-07 0 1.82e-07 0 1.82161e-07 {vdd}
+ 2.07e-07 {vdd} 2.07161e-07 0 2.12e-07 0 2.12161e-07 {vdd} 2.27e-07 {vdd} 2.27161e-07 0 2.42e-07 0
+ 2.42161e-07 {vdd} 2.47e-07 {vdd} 2.47161e-07 0 2.72e-07 0 2.72161e-07 {vdd} 2.77e-07 {vdd}
+ 2.77161e-07 0 3.47e-07 0 3.47161e-07 {vdd} 3.57e-07 {vdd} 3.57161e-07 0 3.77e-07 0 3.77161e-07 {vdd}
+ 3.87e-07 {vdd} 3.87161e-07 0 3.92e-07 0 3.92161e-07 {vdd} 4.02e-07 {vdd} 4.02161e-07 0 )
xth34w2s a_th34w2s b_th34w2s c_th34w2s d_th34w2s z_th34w2s vdd_th34w2s vss afra_th34w2s_1
cz_th34w2s z_th34w2s 0 2.34e-14
idisturb_th34w2s 0 xth34w2s.x pwl( 0 -2e-06 2e-09 -2e-06 2.161e-09 2e-06 1.7e-08 2e-06 1.7161e-08 -2e-06
+ 2.2e-08 -2e-06 2.2161e-08 2e-06 3.7e-08 2e-06 3.7161e-08 -2e-06 4.2e-08 -2e-06 4.2161e-08 2e-06
+ 5.7e-08 2e-06 5.7161e-08 -2e-06 6.2e-08 -2e-06 6.2161e-08 2e-06 7.7e-08 2e-06 7.7161e-08 -2e-06
+ 8.2e-08 -2e-06 8.2161e-08 2e-06 9.7e-08 2e-06 9.7161e-08 -2e-06 1.02e-07 -2e-06 1.02161e-07 2e-06
+ 1.17e-07 2e-06 1.17161e-07 -2e-06 1.22e-07 -2e-06 1.22161e-07 2e-06 1.47e-07 2e-06 1.47161e-07 -2e-06
+ 1.52e-07 -2e-06 1.52161e-07 2e-06 1.77e-07 2e-06 1.77161e-07 -2e-06 1.82e-07 -2e-06 1.82161e-07 2e-06
+ 2.07e-07 2e-06 2.07161e-07 -2e-06 2.12e-07 -2e-06 2.12161e-07 2e-06 2.37e-07 2e-06 2.37161e-07 -2e-06
+ 2.42e-07 -2e-06 2.42161e-07 2e-06 2.67e-07 2e-06 2.67161e-07 -2e-06 2.72e-07 -2e-06 2.72161e-07 2e-06
+ 2.97e-07 2e-06 2.97161e-07 -2e-06 )

.control
tran 5e-11 4.08e-07 0 5e-11
set wr_singlescale
set wr_vecnames
wrdata hysteresis_static.dat v(z_th22n) v(z_th23s) v(z_th34w2s) i(vdd_th22n) i(vdd_th23s) i(vdd_th34w2s)
.endc

.end
