# template case: a cell script cut off in the middle

source tech/afra_template.tcl

afra::begin garbled_case 3
afra::well_labels
afra::diff n 0.315 0.31 1.125 {1.05
