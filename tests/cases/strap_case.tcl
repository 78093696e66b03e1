# template case: a Metal2 strap with a chosen left edge, and a Via1

source tech/afra_template.tcl

afra::begin strap_case 3
afra::well_labels
afra::via1 0.72 1.26 @LONG@
afra::m2 @LEFT@ 1.16 0.865 1.36

afra::finish
