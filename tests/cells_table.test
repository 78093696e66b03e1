# Cell size table tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study cells_table.tcl]

set kit_sizes [dict create kit_a {0.96 3.78} kit_b {1.44 3.78} kit_fill {0.96 3.78} kit_decap_4 {1.44 3.78}]
set kit_counts [dict create kit_a 2 kit_b 4 kit_fill 0 kit_decap_4 2]

test nearest-lower "a cell nearer the smaller kit cell takes it" -body {
    nearest_kit 3.9 2 $kit_sizes $kit_counts
} -result kit_a

test nearest-upper "a cell nearer the larger kit cell takes it" -body {
    nearest_kit 5.1 2 $kit_sizes $kit_counts
} -result kit_b

test nearest-order "the pick does not depend on the kit's order" -body {
    set reversed [dict create kit_b {1.44 3.78} kit_a {0.96 3.78}]
    list [nearest_kit 3.9 2 $reversed $kit_counts] [nearest_kit 5.1 2 $reversed $kit_counts]
} -result {kit_a kit_b}

test nearest-physical "a cell without transistors goes beside a kit cell without any" -body {
    nearest_kit 5.4 0 $kit_sizes $kit_counts
} -result kit_fill

test nearest-none "no candidate fails with a clear error" -body {
    nearest_kit 5.4 0 [dict create kit_a {0.96 3.78}] $kit_counts
} -returnCodes error -match glob -result {no kit cell to set beside*}

test sizes-hand "the inverter's LEF gives 3 sites and 1.44 x 3.36 = 4.8384 um2" -body {
    lassign [dict get [lef_sizes [file join $root lef afra_inv_1.lef]] afra_inv_1] w h
    format %.4f [expr {$w * $h}]
} -result 4.8384

test counts-hand "the inverter's schematic holds two transistors, TH23's twenty" -body {
    list [dict get [transistor_counts [file join $root cells afra_inv_1 afra_inv_1.spice]] afra_inv_1] \
         [dict get [transistor_counts [file join $root cells afra_th23s_1 afra_th23s_1.spice]] afra_th23s_1]
} -result {2 20}

test lef-missing "a missing LEF fails with a clear error" -body {
    lef_sizes [file join $root lef no_such_cell.lef]
} -returnCodes error -match glob -result {*no_such_cell.lef does not exist}

test script-garbled-lef "a LEF without SIZE gives no size, and the table refuses it" -body {
    set path [makeFile "MACRO afra_inv_1\n  SIZE one BY 3.36 ;\nEND afra_inv_1\n" garbled.lef]
    dict exists [lef_sizes $path] afra_inv_1
} -result 0

test table-missing-size "the table fails with a clear error on a LEF without SIZE" -body {
    set dir [makeDirectory lefs]
    foreach cell [afra_check::library_cells [file join $root signoff afra.toml]] {
        makeFile "MACRO $cell\nEND $cell\n" $cell.lef $dir
    }
    exec [info nameofexecutable] [file join $root study cells_table.tcl] $dir [file join $dir out.md]
} -returnCodes error -match glob -result {*no SIZE for afra_fill_1*}

cleanupTests
