# afra_th22n_1 layout

source tech/afra_template.tcl

afra::begin afra_th22n_1 11
afra::well_labels

# draw the reset inverter and C-element rows
# The rows start 0.185 from the left edge, because the generated pSD grows
# 0.18 past pdiff and would otherwise leave a notch against the neighbour.
afra::diff n 0.185 0.58 3.955 1.08
afra::diff p 0.185 2.39 3.955 3.09
afra::gate 0.59 0.40 3.27
afra::gate 1.10 0.40 3.27
afra::gate 1.71 0.09 3.27
afra::gate 2.22 0.40 3.27
afra::gate 2.73 0.40 3.27
afra::gate 3.04 0.09 3.27
afra::gate 3.55 0.40 3.27

# draw the output inverter
afra::diff n 4.165 0.27 4.975 1.01
afra::diff p 4.165 2.05 4.975 3.09
afra::gate 4.57 0.09 3.27

# strap sources to the rails
afra::dcont n 0.845 0.65 0.81
afra::to_rail VSS 0.845 0.65
afra::dcont p 0.845 2.46 2.98
afra::to_rail VDD 0.845 2.98
afra::dcont p 3.295 2.82 2.98
afra::to_rail VDD 3.295 2.98
afra::dcont n 4.315 0.34 0.94
afra::to_rail VSS 4.315 0.34
afra::dcont p 4.315 2.46 2.98
afra::to_rail VDD 4.315 2.98

# join foot node nf
afra::dcont n 1.455 0.85 1.01
afra::dcont n 2.475 0.85 1.01
afra::m1 1.375 1.04 2.555 1.20

# join hold1 node h1
afra::dcont n 1.965 0.65 0.81
afra::dcont n 3.805 0.65 0.81
afra::m1 1.885 0.33 2.045 0.86
afra::m1 3.725 0.33 3.885 0.86
afra::m1 1.885 0.33 3.885 0.49

# join hold0 node q1
afra::dcont p 1.965 2.46 2.62
afra::dcont p 3.805 2.46 2.62
afra::m1 1.885 2.41 3.885 2.59

# route internal node X
afra::dcont p 1.455 2.46 2.98
afra::dcont p 2.475 2.82 2.98
afra::m1 1.375 2.87 2.555 3.03
afra::m1 1.375 2.06 1.535 3.03
afra::dcont n 3.295 0.85 1.01
afra::m1 3.215 0.80 3.375 2.22
afra::m1 1.375 2.06 4.14 2.22
afra::m1 3.98 1.72 4.14 2.22
afra::node_label X metal1 3.295 1.50
afra::m1 3.98 1.72 4.55 1.88
afra::pcont 4.42 1.80

# route RSTB to its gate
afra::dcont n 0.335 0.65 1.01
afra::dcont p 0.335 2.46 2.98
afra::m1 0.255 0.60 0.415 3.03
afra::m1 0.255 1.72 1.18 1.88
afra::pcont 1.10 1.80 y

# tie the A gates under the NMOS row
# X rises between them through the gap, so the link runs in poly below the row.
afra::poly 1.645 0.09 3.105 0.22

# bridge the B gates in the gap
afra::poly 2.155 1.65 2.795 1.95

# route the output to the Z gate
afra::dcont n 4.825 0.38 0.94
afra::dcont p 4.825 2.12 2.98
afra::m1 4.745 0.33 4.905 3.03
afra::pcont 3.685 1.46
afra::m1 3.555 1.38 4.905 1.54

# place the pins
afra::pcont 0.69 1.30 y
afra::pin RST 0.61 1.155 1.185 1.49
afra::pcont 1.71 1.80
afra::pin A 1.58 1.575 2.065 1.88
afra::pcont 2.475 1.80
afra::pin B 2.255 1.575 2.645 1.88
afra::pin Z 4.655 1.155 4.945 1.54

afra::finish
