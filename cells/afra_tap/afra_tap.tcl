# afra_tap layout

source tech/afra_template.tcl

afra::begin afra_tap 2 "CORE WELLTAP"

# substrate tie to VSS
afra::tie ptap 0.24 0.30 0.72 1.20
afra::dcont ptap 0.48 0.37 1.13
afra::to_rail VSS 0.48 0.37

# NWell tie to VDD, low in the well
afra::tie ntap 0.24 1.98 0.72 2.50
afra::dcont ntap 0.48 2.05 2.43
afra::to_rail VDD 0.48 2.43

# pSD band above the tie, clear of it by pSD.d1
afra::finish {0 2.53 0.96 3.36}
