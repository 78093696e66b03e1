# afra_th34w2s_1 layout

source tech/afra_template.tcl

afra::begin afra_th34w2s_1 19
afra::well_labels
afra::static_output

# hold1 and set strips
afra::diff n 1.200 0.58 4.900 1.08
afra::diff n 5.450 0.58 8.920 1.08

# hold0 Z device, then reset and the rest of hold0
afra::diff p 1.200 2.08 2.010 2.78
afra::diff p 2.560 2.08 8.920 2.78

# gates Z A B C D D C B A C D B
afra::gate 1.605 0.40 2.96
afra::gate 2.965 0.40 2.96
afra::gate 3.475 0.09 2.96
afra::gate 3.985 0.40 3.27
afra::gate 4.495 0.40 2.96
afra::gate 5.855 0.40 2.96
afra::gate 6.165 0.40 3.27
afra::gate 6.475 0.09 2.96
afra::gate 6.985 0.40 2.96
afra::gate 7.495 0.40 3.27
afra::gate 8.005 0.40 2.96
afra::gate 8.515 0.09 2.96

# strap the B gates below the NMOS row and the C gates above the PMOS row
afra::poly 3.410 0.09 8.580 0.22
afra::poly 3.920 3.14 7.560 3.27

# join the first two D gates in the channel
afra::poly 4.430 1.16 5.920 1.29

# tie the NMOS sources to VSS
foreach x {3.220 4.240 5.600 7.750 8.770} {
    afra::dcont n $x 0.67 0.83 x
    afra::to_rail VSS $x 0.83
}

# tie the PMOS sources to VDD
foreach x {5.600 7.750 8.770} {
    afra::dcont p $x 2.49 2.65 x
    afra::to_rail VDD $x 2.49
}

# join node X of the Z devices and the inverter gate
afra::dcont n 1.350 0.67 0.83
afra::dcont p 1.350 2.15 2.31
afra::m1 1.270 0.62 1.430 2.490
afra::m1 1.080 1.240 1.270 1.400

# run X from the reset drain above the PMOS row
afra::dcont p 2.710 2.49 2.65 x
afra::m1 1.270 2.490 2.630 2.650
afra::m1 2.630 2.490 2.840 2.830
afra::m1 2.630 2.830 5.030 2.990
afra::m1 5.030 2.805 5.320 3.015

# bring X from the set drain to the strap above the NMOS row
afra::dcont n 6.730 0.67 0.83 x
afra::m1 6.245 0.670 6.860 0.830
afra::m1 6.085 0.670 6.245 1.170
afra::m1 5.095 1.010 6.085 1.170
afra::m1 5.095 0.895 5.280 1.010
afra::m1 5.070 0.605 5.280 0.895

# lift X over the A and D bars on Metal2, since no Metal1 route closes
afra::via1 5.175 0.750 y
afra::via1 5.175 2.910 x
afra::m2 5.075 0.605 5.275 3.010

# join node h1 of hold1
afra::dcont n 2.710 0.67 0.83
afra::dcont n 3.730 0.67 0.83 x
afra::dcont n 4.750 0.67 0.83 x
afra::m1 2.630 0.620 2.790 1.010
afra::m1 3.600 0.670 3.860 1.010
afra::m1 2.630 1.010 4.620 1.170
afra::m1 4.620 0.670 4.880 0.830
afra::m1 4.620 0.830 4.830 1.170

# join node n1 of the set network
afra::dcont n 7.240 0.67 0.83 x
afra::dcont n 8.260 0.67 0.83 x
afra::m1 7.110 0.670 7.370 0.830
afra::m1 7.160 0.830 7.370 1.010
afra::m1 7.160 1.010 8.130 1.170
afra::m1 8.130 0.670 8.390 0.830
afra::m1 8.130 0.830 8.340 1.170

# join node q1 of hold0 below and above the reset chain
afra::dcont p 1.860 2.15 2.31 x
afra::dcont p 6.730 2.15 2.31
afra::m1 1.730 2.150 3.140 2.310
afra::m1 3.140 2.150 3.300 2.490
afra::m1 3.140 2.490 4.670 2.650
afra::m1 4.670 2.310 4.830 2.650
afra::m1 4.670 2.150 6.650 2.310
afra::m1 6.650 2.100 6.810 2.360

# join node q2 of hold0
afra::dcont p 7.240 2.15 2.31
afra::dcont p 8.260 2.15 2.31 x
afra::m1 7.160 2.100 7.320 2.360
afra::m1 7.320 2.150 8.390 2.310

# input A
afra::pcont 2.965 1.43
afra::pcont 6.985 1.43
afra::m1 2.835 1.350 7.115 1.510
afra::m1 6.575 1.155 6.865 1.350
afra::pin A 6.575 1.155 6.865 1.510

# input B
afra::pcont 8.515 1.77
afra::m1 8.385 1.690 8.785 1.850
afra::m1 8.495 1.575 8.785 1.690
afra::pin B 8.495 1.575 8.785 1.850

# input C
afra::pcont 3.985 1.77
afra::m1 3.855 1.690 4.115 1.850
afra::m1 3.855 1.850 4.065 1.995
afra::m1 3.695 1.995 4.065 2.310
afra::pin C 3.695 1.995 3.985 2.310

# join the D gates of hold1 and the set network
afra::pcont 4.495 1.77
afra::pcont 8.005 1.77
afra::m1 4.365 1.690 8.135 1.850
afra::m1 7.535 1.575 7.825 1.690
afra::pin D 7.535 1.575 7.825 1.850

afra::finish
