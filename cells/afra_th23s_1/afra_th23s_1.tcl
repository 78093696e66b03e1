# afra_th23s_1 layout

source tech/afra_template.tcl

afra::begin afra_th23s_1 14
afra::well_labels
afra::static_output

# hold1, set and reset strips
afra::diff n 1.20 0.58 6.50 1.08
afra::diff p 1.20 2.08 3.03 2.78
afra::diff p 3.24 2.08 6.50 2.78

# gates Z A B C A B C B A
afra::gate 1.605 0.40 2.96
afra::gate 2.115 0.09 2.96
afra::gate 2.625 0.40 3.27
afra::gate 3.645 0.40 2.96
afra::gate 4.155 0.09 2.96
afra::gate 4.465 0.40 3.27
afra::gate 4.975 0.40 2.96
afra::gate 5.585 0.40 3.27
afra::gate 6.095 0.09 2.96

# strap the A gates below the NMOS row and the B gates above the PMOS row
afra::poly 2.05 0.09 6.16 0.22
afra::poly 2.56 3.14 5.65 3.27

# tie the NMOS sources to VSS
foreach x {2.37 3.90 5.84} {
    afra::dcont n $x 0.65 0.81
    afra::to_rail VSS $x 0.65
}

# tie the PMOS sources to VDD
foreach x {3.39 4.72} {
    afra::dcont p $x 2.55 2.71
    afra::to_rail VDD $x 2.71
}

# hold1 drain contact to X
afra::dcont n 1.35 0.85 1.01

# route node X up the junction and along the channel
afra::dcont p 1.35 2.15 2.31
afra::m1 1.27 0.80 1.43 2.36
afra::m1 1.27 1.38 6.43 1.54
afra::dcont n 4.72 0.85 1.01
afra::m1 4.64 0.80 4.80 1.54
afra::dcont p 6.35 2.15 2.31
afra::m1 6.27 1.38 6.43 2.36

# bridge node h1 over a VSS contact
afra::dcont n 1.86 0.85 1.01
afra::dcont n 2.88 0.85 1.01
afra::m1 1.78 1.04 2.96 1.20

# bridge node n2 over a VSS contact
afra::dcont n 5.28 0.85 1.01
afra::dcont n 6.35 0.85 1.01
afra::m1 5.20 1.04 6.43 1.20

# run node q1 above the PMOS row
afra::dcont p 1.86 2.55 2.71
afra::dcont p 2.88 2.55 2.71
afra::m1 1.78 2.50 1.94 3.03
afra::m1 2.80 2.50 2.96 3.03
afra::m1 1.78 2.87 2.96 3.03

# run node q2 below the PMOS row
afra::dcont p 2.37 2.15 2.31
afra::dcont p 3.90 2.15 2.31
afra::m1 2.29 2.10 3.98 2.26

# input A
afra::pcont 2.115 1.80
afra::pin A 1.775 1.72 2.065 2.21

# join both C gates
afra::pcont 3.645 1.80
afra::pcont 4.90 1.85 y
afra::m1 3.515 1.72 4.98 1.88
afra::pin C 4.655 1.72 4.945 2.21

# input B
afra::pcont 5.70 1.85 y
afra::pin B 5.615 1.72 5.905 2.21

afra::finish
