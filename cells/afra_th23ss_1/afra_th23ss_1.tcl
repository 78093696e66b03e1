# afra_th23ss_1 layout

source tech/afra_template.tcl

afra::begin afra_th23ss_1 13
afra::well_labels
afra::semistatic_output

# set network and reset stack, on from the keeper's rows
afra::diff n 3.13 0.58 5.78 1.08
afra::diff p 3.13 2.05 4.76 3.09

# gates B A C A B
afra::gate 3.535 0.09 3.27
afra::gate 3.845 0.40 3.27
afra::gate 4.355 0.40 3.27
afra::gate 4.865 0.40 1.30
afra::gate 5.375 0.09 1.70

# strap both B gates below the NMOS row
afra::poly 3.47 0.09 5.44 0.22

# tie the set and reset sources to the rails
afra::dcont n 4.10 0.65 0.81
afra::to_rail VSS 4.10 0.65
afra::dcont p 4.61 2.82 2.98
afra::to_rail VDD 4.61 2.98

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
