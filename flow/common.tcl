# Block flow set-up

proc afra_flow_fail {message} {
    puts stderr "afra flow: $message"
    exit 1
}

# take the block and its run folder from the Makefile
foreach var {AFRA_BLOCK AFRA_RUN PDK_ROOT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        afra_flow_fail "$var is not set"
    }
}
set block $::env(AFRA_BLOCK)
set run $::env(AFRA_RUN)
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set liberty lib/afra_tt_1p20V_25C.lib

# list the site before the cells that name it
set cell_lefs [concat lef/afra_site.lef \
    [lsearch -all -inline -not [lsort [glob -nocomplain lef/afra_*.lef]] lef/afra_site.lef]]

proc afra_number {var} {
    if {![info exists ::env($var)] || ![string is double -strict $::env($var)] || $::env($var) <= 0} {
        afra_flow_fail "$var must be a positive number"
    }
    return $::env($var)
}

proc afra_path {var} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        afra_flow_fail "$var is not set"
    }
    return $::env($var)
}

proc afra_read_step {name} {
    set db [file join $::run $name.odb]
    if {![file exists $db]} {
        afra_flow_fail "$db is missing; run the step that writes it first"
    }
    read_db $db
}

proc afra_write_step {name} {
    write_db [file join $::run $name.odb]
}
