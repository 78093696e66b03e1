#!/usr/bin/env tclsh
# Library block netlists

source [file join [file dirname [info script]] adder4.tcl]

namespace eval afra_library_block {
    variable module library_block

    # one spare of each row cell drawn after the static adder
    variable spares {afra_th23ss_1 afra_th34w2ss_1}

    # adder nets for a spare's input pins, in the pins' order
    variable input_nets {X0[0] Y0[0] CI0 X1[0] Y1[0] CI1 KI RST}
}

# Spare instance of a cell, its inputs on adder nets and its output on a
# net that nothing reads
proc afra_library_block::spare {cell root} {
    variable input_nets
    set folder [file join $root cells $cell]
    if {![file isdirectory $folder] && $cell ni [afra_model::names]} {
        error "spare $cell is not a cell of the library"
    }

    # refuse a cell that is not drawn or has no logic model
    foreach {view extension} {layout tcl schematic spice} {
        set path [file join cells $cell $cell.$extension]
        if {![file exists [file join $root $path]]} {
            error "spare $cell is not drawn yet: it has no $view $path"
        }
    }
    if {$cell ni [afra_model::names]} {
        error "spare $cell has no logic model in char/model.tcl"
    }
    if {[afra_model::get $cell kind] eq "physical"} {
        error "spare $cell is a physical cell and has no output"
    }

    # tie the inputs to adder nets and give the output its own net
    set pins [afra_model::pins $cell]
    if {[llength $pins] > [llength $input_nets]} {
        error "spare $cell has [llength $pins] inputs, more than the [llength $input_nets] adder nets set aside for spares"
    }
    set connections [dict create]
    foreach pin $pins net [lrange $input_nets 0 [llength $pins]-1] {
        dict set connections $pin $net
    }
    set output [afra_model::get $cell output]
    dict set connections $output spare_${cell}_[string tolower $output]

    # match the connections with the schematic's ports
    set ports [afra_netlist::cell_ports $root $cell]
    foreach pin [dict keys $connections] {
        if {$pin ni $ports} {
            error "pin $pin of spare $cell is not a port of its schematic"
        }
    }
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $connections $port]} {
            error "port $port of spare $cell is neither an input nor the output of its logic model"
        }
    }
    return [list spare_$cell $cell $connections]
}

# Instances of the static adder, then the spares
proc afra_library_block::instances {mapping root spares} {
    set result [afra_adder::instances static $mapping $root]
    set seen {}
    foreach cell $spares {
        if {$cell in $seen} {
            error "spare $cell is listed twice"
        }
        lappend seen $cell
        lappend result [spare $cell $root]
    }
    return $result
}

proc afra_library_block::main {arguments} {
    variable module
    variable spares
    global blocks_root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh blocks/library_block.tcl OUTPUT_DIR \[MAPPING\]"
        exit 2
    }
    lassign $arguments output mapping_path
    if {$mapping_path eq ""} {
        set mapping_path [file join $blocks_root proof full_adder.map]
    }

    # build both netlists before writing either
    set title "the static adder with one spare of each row cell drawn after it"
    set source "blocks/library_block.tcl from [file tail $mapping_path]"
    if {[catch {
        set mapping [afra_mapping::read $mapping_path]
        set instances [instances $mapping $blocks_root $spares]
        set verilog [afra_adder::verilog $module $title $source $instances]
        set spice [afra_adder::spice $module $title $source $instances $blocks_root]
    } message]} {
        puts stderr "library_block: $message"
        exit 1
    }

    # write them
    file mkdir $output
    afra_adder::write [file join $output $module.v] $verilog
    afra_adder::write [file join $output $module.spice] $spice
    puts "library_block: wrote $module.v and $module.spice in $output ([llength $instances] instances, spares [join $spares {, }])"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    afra_library_block::main $argv
}
