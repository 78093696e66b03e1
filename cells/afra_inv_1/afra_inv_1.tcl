# afra_inv_1 layout

source tech/afra_template.tcl

afra::begin afra_inv_1 3
afra::well_labels

# devices
afra::diff n 0.315 0.31 1.125 1.05
afra::diff p 0.315 2.05 1.125 3.09
afra::gate 0.72 0.13 3.27

# source contacts to the rails
afra::dcont n 0.465 0.38 0.88
afra::to_rail VSS 0.465 0.38
afra::dcont p 0.465 2.12 3.02
afra::to_rail VDD 0.465 3.02

# output strap
afra::dcont n 0.975 0.38 0.88
afra::dcont p 0.975 2.12 2.98
afra::m1 0.895 0.33 1.055 3.03

# input
afra::poly 0.33 1.53 0.785 1.83
afra::pcont 0.48 1.68
afra::pin A 0.335 1.50 0.625 1.86
afra::pin Z 0.815 1.155 1.105 2.205

afra::finish
