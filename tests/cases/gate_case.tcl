# template case: one PMOS gate with a chosen top and left diffusion edge

source tech/afra_template.tcl

afra::begin gate_case 3
afra::well_labels
afra::diff p @LEFT@ 2.05 1.125 3.09
afra::gate 0.72 1.87 @TOP@

afra::finish
