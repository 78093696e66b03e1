# Floorplan
source flow/common.tcl

# read the kit's technology LEF, the library and the block's netlist
set netlist [file join [afra_path AFRA_NETLIST_DIR] $block.v]
foreach file [concat [list $tech_lef $liberty $netlist] $cell_lefs] {
    if {![file exists $file]} {
        afra_flow_fail "$file is missing"
    }
}
read_lef $tech_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_liberty $liberty
read_verilog $netlist
link_design $block

# size the core in whole sites and rows, with 10 sites and 2 rows of margin
# for the pins' wires
set site 0.48
set row 3.36
set core_w [expr {[afra_number AFRA_SITES] * $site}]
set core_h [expr {[afra_number AFRA_ROWS] * $row}]
set margin_x [expr {10 * $site}]
set margin_y [expr {2 * $row}]
initialize_floorplan -site afra_site \
    -die_area [list 0 0 [expr {$core_w + 2 * $margin_x}] [expr {$core_h + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]

# make every routing layer's tracks at the technology LEF's pitch and offset
make_tracks

# place inputs on the left edge and outputs on the right
set_io_pin_constraint -direction input -region left:*
set_io_pin_constraint -direction output -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.84
afra_write_step 1_floorplan
