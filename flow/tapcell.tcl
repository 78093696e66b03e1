# Taps and row ends
source flow/common.tcl
afra_read_step 1_floorplan

# insert afra_tap at both row ends and every 30 um, staggered by 15 um
# between rows (design review, DR3)
tapcell -distance 15 -tapcell_master afra_tap -endcap_master afra_tap
afra_write_step 2_tapcell
