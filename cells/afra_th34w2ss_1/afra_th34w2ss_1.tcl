# afra_th34w2ss_1 layout

source tech/afra_template.tcl

afra::begin afra_th34w2ss_1 14
afra::well_labels
afra::semistatic_output

# set network and reset stack, on from the keeper's rows
afra::diff n 3.13 0.58 6.60 1.08
afra::diff p 3.13 2.05 5.47 3.09

# gates A B C D over both rows, then D C B over the NMOS row alone
afra::gate 3.535 0.40 3.27
afra::gate 4.045 0.09 3.27
afra::gate 4.555 0.40 3.27
afra::gate 5.065 0.40 3.27
afra::gate 5.575 0.40 1.29
afra::gate 5.885 0.40 2.05
afra::gate 6.195 0.09 1.26

# strap both B gates below the NMOS row, and join both D gates above it
afra::poly 3.98 0.09 6.26 0.22
afra::poly 5.00 1.16 5.64 1.29

# bring X from the last set drain over the reset stack
afra::dcont n 6.45 0.65 1.01
afra::m1 6.37 0.60 6.53 2.57
afra::m1 3.20 2.41 6.53 2.57

# join node n1 below the NMOS row
afra::dcont n 3.79 0.65 0.81 x
afra::dcont n 4.81 0.65 0.81 x
afra::m1 3.66 0.33 3.92 0.81
afra::m1 4.68 0.33 4.94 0.81
afra::m1 3.66 0.33 4.94 0.49

# tie the set sources to VSS, the first over node n1 to the second
afra::dcont n 4.30 0.85 1.01
afra::dcont n 5.32 0.85 1.01
afra::to_rail VSS 5.32 0.85
afra::m1 4.22 0.99 5.40 1.15

# tie the reset source to VDD
afra::dcont p 5.32 2.82 2.98
afra::to_rail VDD 5.32 2.98

# input A
afra::pcont 3.65 1.30 y
afra::pin A 3.57 1.155 3.985 1.365

# input B
afra::pcont 4.045 1.78 y
afra::m1 3.965 1.65 4.125 2.205
afra::pin B 3.695 1.995 4.125 2.205

# input C on both C gates, over the reset stack
afra::pcont 4.555 1.80 y
afra::pcont 5.885 1.90 y
afra::m1 4.475 1.67 4.635 2.18
afra::m1 5.805 1.77 5.965 2.18
afra::m1 4.475 2.02 5.965 2.18
afra::pin C 4.475 1.995 4.945 2.205

# input D
afra::pcont 5.065 1.44
afra::pin D 4.935 1.36 5.425 1.785

afra::finish
