# afra_fill_1 layout

source tech/afra_template.tcl

afra::begin afra_fill_1 1 "CORE SPACER"
afra::well_labels

# keep the full-width pSD band
afra::finish
