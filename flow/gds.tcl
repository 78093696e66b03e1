# Block GDS and abstract
# Run as `magic -dnull -noconsole -rcfile KIT_MAGICRC flow/gds.tcl`.

proc afra_gds_fail {message} {
    puts stderr "afra flow: $message"
    quit -noprompt
}

foreach var {AFRA_BLOCK AFRA_RUN PDK_ROOT} {
    if {![info exists env($var)] || $env($var) eq ""} {
        afra_gds_fail "$var is not set"
    }
}
set block $env(AFRA_BLOCK)
set run $env(AFRA_RUN)
set def [file join $run 6_route.def]
set tech_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set mags [lsort [glob -nocomplain build/mag/afra_*.mag]]
if {![llength $mags]} {
    afra_gds_fail "no cell layouts in build/mag"
}
foreach file [list $def $tech_lef] {
    if {![file exists $file]} {
        afra_gds_fail "$file is missing"
    }
}

# load the cells as drawn before the DEF names them
drc off
addpath build/mag
foreach mag $mags {
    load [file rootname [file tail $mag]]
}

# read the vias of the technology LEF, then the routed block
lef read $tech_lef
def read $def
load $block
select top cell
expand

# write the GDS and an abstract with every inner shape hidden
gds write [file join $run $block.gds]
lef write [file join $run $block] -hide
quit -noprompt
