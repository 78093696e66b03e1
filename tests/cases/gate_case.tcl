# template case: one gate ending at a chosen height

source tech/afra_template.tcl

afra::begin gate_case 3
afra::well_labels
afra::diff p 0.315 2.05 1.125 3.09
afra::gate 0.72 1.87 @TOP@

afra::finish
