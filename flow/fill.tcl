# Fill
source flow/common.tcl
afra_read_step 4_place

# fill every gap, so that each row's wells run unbroken from tap to tap
# (design review, DR14)
filler_placement {afra_fill_2 afra_fill_1}
check_placement -verbose
afra_write_step 5_fill
write_def [file join $run 5_fill.def]
