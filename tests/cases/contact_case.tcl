# template case: an NMOS contact with chosen end caps

source tech/afra_template.tcl

afra::begin contact_case 3
afra::well_labels
afra::diff n 0.315 0.58 1.125 1.08
afra::dcont n 0.72 0.67 0.83 @CAPS@

afra::finish
