# afra_tap layout

source tech/afra_template.tcl

afra::begin afra_tap 2 "CORE WELLTAP"

# substrate tie to VSS
afra::tie ptap 0.24 0.30 0.72 1.20
afra::dcont ptap 0.48 0.37 1.13
afra::to_rail VSS 0.48 0.37

# NWell tie to VDD
afra::tie ntap 0.24 2.30 0.72 3.12
afra::dcont ntap 0.48 2.37 3.05
afra::to_rail VDD 0.48 3.05

# keep pSD off the NWell tie
afra::finish {0 1.74 0.96 2.05}
