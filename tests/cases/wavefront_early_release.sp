* Test case: the wavefront deck with RST released 0.2 ns after NULL; tests/wavefront.test expects reset errors.
* wavefront_static: adder4_static through 9 DATA and NULL wavefronts and a reset from DATA
* Copied from the deck that benches/wavefront.tcl writes, with the RST release moved.
* The run defines period and vdd and includes the models and cells before this deck.
* Operands X + Y + CI: 15 + 0 + 1, 0 + 0 + 0, 0 + 14 + 1, 14 + 1 + 0, 4 + 5 + 1, 11 + 10 + 0, 1 + 14 + 1, 15 + 1 + 0, 15 + 15 + 1
* Wavefronts 2 to 9 give every bit's full adder each of its 8 input combinations once.

vss vss 0 0
vadder vdd_adder 0 {vdd}
vdrive vdd_drive 0 {vdd}

* inputs, KI and RST through afra_inv_1 pairs on their own supply
vx0_0 source_x0_0 0 pwl( 0 0 {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd}
+ {2.161e-09+1.5*period} 0 {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd}
+ {2.161e-09+2.5*period} 0 {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd}
+ {2.161e-09+3.5*period} 0 {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd}
+ {2.161e-09+4.5*period} 0 )
xdrive_x0_0_a source_x0_0 drive_x0_0 vdd_drive vss afra_inv_1
xdrive_x0_0_b drive_x0_0 x0_0 vdd_drive vss afra_inv_1
vx0_1 source_x0_1 0 pwl( 0 0 {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd}
+ {2.161e-09+1.5*period} 0 {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd}
+ {2.161e-09+2.5*period} 0 {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd}
+ {2.161e-09+4.5*period} 0 {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd}
+ {2.161e-09+6.5*period} 0 )
xdrive_x0_1_a source_x0_1 drive_x0_1 vdd_drive vss afra_inv_1
xdrive_x0_1_b drive_x0_1 x0_1 vdd_drive vss afra_inv_1
vx0_2 source_x0_2 0 pwl( 0 0 {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd}
+ {2.161e-09+1.5*period} 0 {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd}
+ {2.161e-09+2.5*period} 0 {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd}
+ {2.161e-09+5.5*period} 0 {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd}
+ {2.161e-09+6.5*period} 0 )
xdrive_x0_2_a source_x0_2 drive_x0_2 vdd_drive vss afra_inv_1
xdrive_x0_2_b drive_x0_2 x0_2 vdd_drive vss afra_inv_1
vx0_3 source_x0_3 0 pwl( 0 0 {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd}
+ {2.161e-09+1.5*period} 0 {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd}
+ {2.161e-09+2.5*period} 0 {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd}
+ {2.161e-09+4.5*period} 0 {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd}
+ {2.161e-09+6.5*period} 0 )
xdrive_x0_3_a source_x0_3 drive_x0_3 vdd_drive vss afra_inv_1
xdrive_x0_3_b drive_x0_3 x0_3 vdd_drive vss afra_inv_1
vx1_0 source_x1_0 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd} {2.161e-09+5.5*period} 0
+ {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd} {2.161e-09+6.5*period} 0
+ {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd} {2.161e-09+7.5*period} 0
+ {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd} {2.161e-09+8.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} {2e-09+9.5*period} {vdd} {2.161e-09+9.5*period} 0 )
xdrive_x1_0_a source_x1_0 drive_x1_0 vdd_drive vss afra_inv_1
xdrive_x1_0_b drive_x1_0 x1_0 vdd_drive vss afra_inv_1
vx1_1 source_x1_1 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd} {2.161e-09+3.5*period} 0
+ {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd} {2.161e-09+5.5*period} 0
+ {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd} {2.161e-09+7.5*period} 0
+ {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd} {2.161e-09+8.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} {2e-09+9.5*period} {vdd} {2.161e-09+9.5*period} 0 )
xdrive_x1_1_a source_x1_1 drive_x1_1 vdd_drive vss afra_inv_1
xdrive_x1_1_b drive_x1_1 x1_1 vdd_drive vss afra_inv_1
vx1_2 source_x1_2 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd} {2.161e-09+3.5*period} 0
+ {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd} {2.161e-09+4.5*period} 0
+ {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd} {2.161e-09+7.5*period} 0
+ {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd} {2.161e-09+8.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} {2e-09+9.5*period} {vdd} {2.161e-09+9.5*period} 0 )
xdrive_x1_2_a source_x1_2 drive_x1_2 vdd_drive vss afra_inv_1
xdrive_x1_2_b drive_x1_2 x1_2 vdd_drive vss afra_inv_1
vx1_3 source_x1_3 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd} {2.161e-09+3.5*period} 0
+ {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd} {2.161e-09+5.5*period} 0
+ {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd} {2.161e-09+7.5*period} 0
+ {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd} {2.161e-09+8.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} {2e-09+9.5*period} {vdd} {2.161e-09+9.5*period} 0 )
xdrive_x1_3_a source_x1_3 drive_x1_3 vdd_drive vss afra_inv_1
xdrive_x1_3_b drive_x1_3 x1_3 vdd_drive vss afra_inv_1
vy0_0 source_y0_0 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd} {2.161e-09+1.5*period} 0
+ {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd} {2.161e-09+2.5*period} 0
+ {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd} {2.161e-09+5.5*period} 0
+ {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd} {2.161e-09+6.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} {2e-09+9.5*period} {vdd} {2.161e-09+9.5*period} 0 )
xdrive_y0_0_a source_y0_0 drive_y0_0 vdd_drive vss afra_inv_1
xdrive_y0_0_b drive_y0_0 y0_0 vdd_drive vss afra_inv_1
vy0_1 source_y0_1 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd} {2.161e-09+1.5*period} 0
+ {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd} {2.161e-09+3.5*period} 0
+ {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd} {2.161e-09+4.5*period} 0
+ {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd} {2.161e-09+7.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} {2e-09+9.5*period} {vdd} {2.161e-09+9.5*period} 0 )
xdrive_y0_1_a source_y0_1 drive_y0_1 vdd_drive vss afra_inv_1
xdrive_y0_1_b drive_y0_1 y0_1 vdd_drive vss afra_inv_1
vy0_2 source_y0_2 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd} {2.161e-09+1.5*period} 0
+ {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd} {2.161e-09+3.5*period} 0
+ {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd} {2.161e-09+5.5*period} 0
+ {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd} {2.161e-09+7.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} {2e-09+9.5*period} {vdd} {2.161e-09+9.5*period} 0 )
xdrive_y0_2_a source_y0_2 drive_y0_2 vdd_drive vss afra_inv_1
xdrive_y0_2_b drive_y0_2 y0_2 vdd_drive vss afra_inv_1
vy0_3 source_y0_3 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd} {2.161e-09+1.5*period} 0
+ {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd} {2.161e-09+3.5*period} 0
+ {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd} {2.161e-09+4.5*period} 0
+ {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd} {2.161e-09+7.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} {2e-09+9.5*period} {vdd} {2.161e-09+9.5*period} 0 )
xdrive_y0_3_a source_y0_3 drive_y0_3 vdd_drive vss afra_inv_1
xdrive_y0_3_b drive_y0_3 y0_3 vdd_drive vss afra_inv_1
vy1_0 source_y1_0 0 pwl( 0 0 {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd}
+ {2.161e-09+3.5*period} 0 {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd}
+ {2.161e-09+4.5*period} 0 {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd}
+ {2.161e-09+7.5*period} 0 {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd}
+ {2.161e-09+8.5*period} 0 )
xdrive_y1_0_a source_y1_0 drive_y1_0 vdd_drive vss afra_inv_1
xdrive_y1_0_b drive_y1_0 y1_0 vdd_drive vss afra_inv_1
vy1_1 source_y1_1 0 pwl( 0 0 {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd}
+ {2.161e-09+2.5*period} 0 {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd}
+ {2.161e-09+5.5*period} 0 {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd}
+ {2.161e-09+6.5*period} 0 {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd}
+ {2.161e-09+8.5*period} 0 )
xdrive_y1_1_a source_y1_1 drive_y1_1 vdd_drive vss afra_inv_1
xdrive_y1_1_b drive_y1_1 y1_1 vdd_drive vss afra_inv_1
vy1_2 source_y1_2 0 pwl( 0 0 {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd}
+ {2.161e-09+2.5*period} 0 {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd}
+ {2.161e-09+4.5*period} 0 {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd}
+ {2.161e-09+6.5*period} 0 {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd}
+ {2.161e-09+8.5*period} 0 )
xdrive_y1_2_a source_y1_2 drive_y1_2 vdd_drive vss afra_inv_1
xdrive_y1_2_b drive_y1_2 y1_2 vdd_drive vss afra_inv_1
vy1_3 source_y1_3 0 pwl( 0 0 {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd}
+ {2.161e-09+2.5*period} 0 {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd}
+ {2.161e-09+5.5*period} 0 {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd}
+ {2.161e-09+6.5*period} 0 {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd}
+ {2.161e-09+8.5*period} 0 )
xdrive_y1_3_a source_y1_3 drive_y1_3 vdd_drive vss afra_inv_1
xdrive_y1_3_b drive_y1_3 y1_3 vdd_drive vss afra_inv_1
vci0 source_ci0 0 pwl( 0 0 {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd}
+ {2.161e-09+1.5*period} 0 {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd}
+ {2.161e-09+3.5*period} 0 {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd}
+ {2.161e-09+5.5*period} 0 {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd}
+ {2.161e-09+7.5*period} 0 )
xdrive_ci0_a source_ci0 drive_ci0 vdd_drive vss afra_inv_1
xdrive_ci0_b drive_ci0 ci0 vdd_drive vss afra_inv_1
vci1 source_ci1 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd} {2.161e-09+2.5*period} 0
+ {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd} {2.161e-09+4.5*period} 0
+ {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd} {2.161e-09+6.5*period} 0
+ {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd} {2.161e-09+8.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} {2e-09+9.5*period} {vdd} {2.161e-09+9.5*period} 0 )
xdrive_ci1_a source_ci1 drive_ci1 vdd_drive vss afra_inv_1
xdrive_ci1_b drive_ci1 ci1 vdd_drive vss afra_inv_1
vki source_ki 0 pwl( 0 0 2e-09 0 2.161e-09 {vdd} {2e-09+0.5*period} {vdd} {2.161e-09+0.5*period} 0
+ {2e-09+1*period} 0 {2.161e-09+1*period} {vdd} {2e-09+1.5*period} {vdd} {2.161e-09+1.5*period} 0
+ {2e-09+2*period} 0 {2.161e-09+2*period} {vdd} {2e-09+2.5*period} {vdd} {2.161e-09+2.5*period} 0
+ {2e-09+3*period} 0 {2.161e-09+3*period} {vdd} {2e-09+3.5*period} {vdd} {2.161e-09+3.5*period} 0
+ {2e-09+4*period} 0 {2.161e-09+4*period} {vdd} {2e-09+4.5*period} {vdd} {2.161e-09+4.5*period} 0
+ {2e-09+5*period} 0 {2.161e-09+5*period} {vdd} {2e-09+5.5*period} {vdd} {2.161e-09+5.5*period} 0
+ {2e-09+6*period} 0 {2.161e-09+6*period} {vdd} {2e-09+6.5*period} {vdd} {2.161e-09+6.5*period} 0
+ {2e-09+7*period} 0 {2.161e-09+7*period} {vdd} {2e-09+7.5*period} {vdd} {2.161e-09+7.5*period} 0
+ {2e-09+8*period} 0 {2.161e-09+8*period} {vdd} {2e-09+8.5*period} {vdd} {2.161e-09+8.5*period} 0
+ {2e-09+9*period} 0 {2.161e-09+9*period} {vdd} )
xdrive_ki_a source_ki drive_ki vdd_drive vss afra_inv_1
xdrive_ki_b drive_ki ki vdd_drive vss afra_inv_1
vrst source_rst 0 pwl( 0 {vdd} 1e-09 {vdd} 1.161e-09 0 {2e-09+9.5*period} 0 {2.161e-09+9.5*period} {vdd}
+ {2.2e-09+9.5*period} {vdd} {2.361e-09+9.5*period} 0 )
xdrive_rst_a source_rst drive_rst vdd_drive vss afra_inv_1
xdrive_rst_b drive_rst rst vdd_drive vss afra_inv_1

* adder4_static on its own supply
xadder x0_0 x0_1 x0_2 x0_3 x1_0 x1_1 x1_2 x1_3 y0_0 y0_1 y0_2 y0_3 y1_0 y1_1 y1_2 y1_3 ci0 ci1 ki rst s0_0 s0_1 s0_2 s0_3 s1_0 s1_1 s1_2 s1_3 co0 co1 vdd_adder vss adder4_static
cload_s0_0 s0_0 0 2.34e-14
cload_s0_1 s0_1 0 2.34e-14
cload_s0_2 s0_2 0 2.34e-14
cload_s0_3 s0_3 0 2.34e-14
cload_s1_0 s1_0 0 2.34e-14
cload_s1_1 s1_1 0 2.34e-14
cload_s1_2 s1_2 0 2.34e-14
cload_s1_3 s1_3 0 2.34e-14
cload_co0 co0 0 2.34e-14
cload_co1 co1 0 2.34e-14

.tran 5e-12 {6.6e-09+10.5*period} 0 5e-12
.control
run
set wr_singlescale
set wr_vecnames
wrdata wavefront.dat v(s0_0) v(s0_1) v(s0_2) v(s0_3) v(s1_0) v(s1_1) v(s1_2) v(s1_3) v(co0) v(co1) v(xadder.co0_0) v(xadder.co1_0) v(xadder.s0_0) v(xadder.s1_0) v(xadder.co0_1) v(xadder.co1_1) v(xadder.s0_1) v(xadder.s1_1) v(xadder.co0_2) v(xadder.co1_2) v(xadder.s0_2) v(xadder.s1_2) v(xadder.co0_3) v(xadder.co1_3) v(xadder.s0_3) v(xadder.s1_3) i(vadder)
.endc
