#!/usr/bin/env tclsh
# Cell builder

proc usage {} {
    puts stderr "usage: tclsh tech/build_cell.tcl NAME ..."
    exit 2
}

proc build {name} {
    global env
    set script cells/$name/$name.tcl
    if {![file exists $script]} {
        puts stderr "afra: no cell script $script for cell '$name'"
        return 0
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "afra: PDK_ROOT is not set"
        return 0
    }
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} {
        puts stderr "afra: the kit's Magic set-up $rc is missing"
        return 0
    }

    # remove old views so that a failed run leaves none behind
    file delete -force build/mag/$name.mag build/lef/$name.lef
    set env(AFRA_CELL) $name
    puts "building $name"
    if {[catch {exec magic -dnull -noconsole -rcfile $rc tech/magic_driver.tcl < /dev/null 2>@1} log]} {
        puts stderr $log
        puts stderr "afra: Magic failed on $script"
        file delete -force build/mag/$name.mag build/lef/$name.lef
        return 0
    }
    if {![file exists build/mag/$name.mag] || ![file exists build/lef/$name.lef]} {
        puts stderr $log
        puts stderr "afra: $script wrote no layout or LEF"
        return 0
    }
    return 1
}

if {![llength $argv]} usage
set failed 0
foreach name $argv {
    if {![build $name]} {incr failed}
}
exit [expr {$failed ? 1 : 0}]
