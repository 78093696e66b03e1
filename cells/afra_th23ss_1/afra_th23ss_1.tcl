# afra_th23ss_1 layout

source tech/afra_template.tcl

afra::begin afra_th23ss_1 13
afra::well_labels

# inverter, keeper strip and set network in one NMOS diffusion
afra::diff n 0.18 0.34 0.99 1.08
afra::diff n 0.99 0.93 3.13 1.08
afra::diff n 3.13 0.58 5.78 1.08

# inverter, keeper strip and reset stack in one PMOS diffusion
afra::diff p 0.18 2.05 0.99 3.09
afra::diff p 0.99 2.05 3.13 2.20
afra::diff p 3.13 2.05 4.76 3.09

# output inverter gate and the 2 um keeper gate
afra::gate 0.585 0.16 3.27
afra::poly 1.06 0.75 3.06 2.38

# gates B A C A B
afra::gate 3.535 0.09 3.27
afra::gate 3.845 0.40 3.27
afra::gate 4.355 0.40 3.27
afra::gate 4.865 0.40 1.30
afra::gate 5.375 0.09 1.70

# strap both B gates below the NMOS row
afra::poly 3.47 0.09 5.44 0.22

# join the Z drains
afra::dcont n 0.33 0.41 1.01
afra::dcont p 0.33 2.12 2.98
afra::m1 0.25 0.36 0.41 3.03

# tie the shared inverter and keeper sources to the rails
afra::dcont n 0.84 0.41 0.81
afra::to_rail VSS 0.84 0.41
afra::dcont p 0.84 2.50 2.98
afra::to_rail VDD 0.84 2.98

# tie the set and reset sources to the rails
afra::dcont n 4.10 0.65 0.81
afra::to_rail VSS 4.10 0.65
afra::dcont p 4.61 2.82 2.98
afra::to_rail VDD 4.61 2.98

# run node X up the keeper drain and back to the inverter gate
afra::dcont n 3.28 0.65 1.01
afra::dcont p 3.28 2.15 2.52
afra::m1 3.20 0.60 3.36 2.57
afra::node_label X metal1 3.28 1.30
afra::pcont 0.67 1.30 y
afra::m1 0.59 1.22 3.36 1.38

# bring X from the second set drain over the reset stack
afra::dcont n 5.12 0.85 1.01
afra::m1 5.04 0.80 5.20 2.57
afra::m1 3.20 2.41 5.20 2.57

# bridge node m under the second X drain
afra::dcont n 4.61 0.65 0.81
afra::dcont n 5.63 0.65 0.81
afra::m1 4.53 0.33 4.69 0.86
afra::m1 5.55 0.33 5.71 0.86
afra::m1 4.53 0.33 5.71 0.49

# feed Z back to the keeper gate
afra::pcont 1.35 1.80
afra::m1 0.25 1.72 1.48 1.88
afra::pin Z 0.25 1.72 0.625 2.205

# input A on both A gates
afra::pcont 3.93 1.30
afra::pcont 4.78 1.30 y
afra::m1 3.80 1.22 4.86 1.38
afra::pin A 3.695 1.155 4.86 1.38

# input C
afra::pcont 4.355 1.80
afra::pin C 4.175 1.575 4.485 1.88

# input B
afra::pcont 5.46 1.70 y
afra::pin B 5.38 1.575 5.905 1.83

afra::finish
