# template case: one input pin at a chosen height

source tech/afra_template.tcl

afra::begin pin_case 3
afra::well_labels
afra::pin A 0.335 @LOW@ 0.625 @HIGH@

afra::finish
