# Structural netlists as gate networks

namespace eval afra_netlist {
    variable supplies {VDD VSS}
}

proc afra_netlist::slurp {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    return $text
}

# Ports of a cell's schematic, in order
proc afra_netlist::cell_ports {root cell} {
    set path [file join $root cells $cell $cell.spice]
    if {![file exists $path]} {
        error "cell $cell has no schematic $path"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$path holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Gate of one cell instance, from the cell's logic model and its pins' nets
proc afra_netlist::gate {cell pins where} {
    variable supplies
    if {[catch {afra_model::get $cell} model]} {
        error "$where: cell $cell has no logic model"
    }
    foreach supply $supplies {
        if {[dict exists $pins $supply] && [dict get $pins $supply] ne $supply} {
            error "$where: $supply of $cell is on net [dict get $pins $supply], not $supply"
        }
    }
    set kind [dict get $model kind]
    set needed [afra_model::pins $cell]
    if {$kind ne "physical"} {
        lappend needed [dict get $model output]
    }
    foreach pin $needed {
        if {![dict exists $pins $pin]} {
            error "$where: pin $pin of $cell is not connected"
        }
    }
    switch -- $kind {
        inverter {
            return [dict create kind inverter inputs [list [dict get $pins A]] \
                output [dict get $pins [dict get $model output]] reset ""]
        }
        threshold {
            set reset ""
            if {[afra_model::get $cell reset] ne ""} {
                set reset [dict get $pins [afra_model::get $cell reset]]
            }
            set nets {}
            foreach pin [dict get $model inputs] {
                lappend nets [dict get $pins $pin]
            }
            return [dict create kind threshold threshold [dict get $model threshold] \
                weights [dict get $model weights] inputs $nets \
                output [dict get $pins [dict get $model output]] reset $reset]
        }
        physical {
            return ""
        }
        default {
            error "$where: cell $cell is of kind $kind, which has no gate model"
        }
    }
}

# Read a SPICE subcircuit of cell instances
proc afra_netlist::read_spice {path top root} {
    set text [slurp $path]

    # join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "$path line $number: a continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set inside 0
    set found 0
    set ports {}
    set network [dict create]
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string match {\**} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$path line $number: a subcircuit inside [lindex $words 1]"
            }
            if {[lindex $words 1] eq $top} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {![string match x* $first]} {
            error "$path line $number: '$line' is not a cell instance"
        }
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        set where "$path line $number"
        foreach net $nets {
            if {[string first = $net] >= 0} {
                error "$where: instance [lindex $words 0] has a parameter '$net'"
            }
        }
        set cell_ports [cell_ports $root $cell]
        if {[llength $nets] != [llength $cell_ports]} {
            error "$where: instance [lindex $words 0] gives [llength $nets] nets for the [llength $cell_ports] ports of $cell"
        }
        set pins [dict create]
        foreach port $cell_ports net $nets {
            dict set pins $port $net
        }
        set name [lindex $words 0]
        if {[dict exists $network $name]} {
            error "$where: instance $name appears twice"
        }
        set gate [gate $cell $pins $where]
        if {$gate ne ""} {
            dict set network $name [dict set gate cell $cell]
        }
    }
    if {!$found} {
        error "$path holds no subcircuit $top"
    }
    if {$inside} {
        error "$path: subcircuit $top has no .ends"
    }
    return [dict create ports $ports gates $network]
}

# Bits of a Verilog declaration, with [msb:lsb] expanded
proc afra_netlist::bits {range names} {
    set result {}
    foreach name [split $names ,] {
        set name [string trim $name]
        if {$name eq ""} continue
        if {$range eq ""} {
            lappend result $name
            continue
        }
        regexp {\[(\d+):(\d+)\]} $range -> high low
        set step [expr {$high >= $low ? -1 : 1}]
        for {set bit $low} {1} {incr bit [expr {-$step}]} {
            lappend result "$name\[$bit\]"
            if {$bit == $high} break
        }
    }
    return $result
}

# Read a structural Verilog module of cell instances
proc afra_netlist::read_verilog {path top root} {
    set text [slurp $path]
    regsub -all -line {//.*$} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    if {![regexp "\\mmodule\\s+$top\\s*\\((\[^)\]*)\\)\\s*;(.*?)\\mendmodule" $text -> header body]} {
        error "$path holds no module $top"
    }
    set order [lmap port [split $header ,] {string trim $port}]
    set inputs {}
    set outputs {}
    set network [dict create]
    foreach statement [split $body \;] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|wire)\s*(\[\d+:\d+\])?\s*(.*)$} $statement -> keyword range names]} {
            switch -- $keyword {
                input {lappend inputs {*}[bits $range $names]}
                output {lappend outputs {*}[bits $range $names]}
            }
            continue
        }
        if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $statement -> cell name connections]} {
            error "$path: cannot read '$statement'"
        }
        set pins [dict create]
        foreach connection [split $connections ,] {
            if {![regexp {^\s*\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)\s*$} $connection -> pin net]} {
                error "$path: instance $name: cannot read connection '[string trim $connection]'"
            }
            dict set pins $pin $net
        }
        if {[dict exists $network $name]} {
            error "$path: instance $name appears twice"
        }
        set gate [gate $cell $pins "$path: instance $name"]
        if {$gate ne ""} {
            dict set network $name [dict set gate cell $cell]
        }
    }
    set ports {}
    foreach name $order {
        set matches [lsearch -all -inline -glob [concat $inputs $outputs] "$name\\\[*"]
        if {$name in $inputs || $name in $outputs} {
            lappend ports $name
        } elseif {[llength $matches]} {
            lappend ports {*}[lsort -dictionary $matches]
        } else {
            error "$path: port $name of $top has no direction"
        }
    }
    return [dict create ports $ports gates $network]
}

# Read either kind by the file's extension
proc afra_netlist::read {path top root} {
    switch -- [file extension $path] {
        .spice - .sp - .cir {return [read_spice $path $top $root]}
        .v {return [read_verilog $path $top $root]}
        default {error "$path is neither SPICE (.spice) nor Verilog (.v)"}
    }
}
