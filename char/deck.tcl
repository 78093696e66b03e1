# ngspice decks and their output

namespace eval afra_deck {
    # side inputs and set-up steps switch in 10 ps
    variable fast 10e-12
}

proc afra_deck::format_number {value} {
    return [format %.6g $value]
}

# Copy the kit's .spiceinit into a run folder, with one ngspice thread
proc afra_deck::spiceinit {dir} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        error "no .spiceinit in the kit at $init"
    }
    file copy -force $init [file join $dir .spiceinit]
    set chan [open [file join $dir .spiceinit] a]
    puts $chan "set num_threads=1"
    close $chan
}

# Deck header: models, the extracted cell, supplies and input sources
#
# Every input is a PWL source whose corner times, ramps and levels are
# parameters, so one deck runs many cases by alterparam and reset.
proc afra_deck::header {title corner cell netlist pins steps} {
    set vdd [dict get $corner vdd]
    set lines {}
    lappend lines "* $title"
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".include $netlist"
    lappend lines ".temp [dict get $corner temp]"
    set params [list "vdd=$vdd" "cl=1f"]
    foreach pin $pins {
        for {set step 1} {$step <= $steps} {incr step} {
            lappend params "${pin}_t$step=[expr {$step * 1e-9}]" "${pin}_r$step=10p" "${pin}_v$step=0"
        }
    }
    foreach param $params {
        lappend lines ".param $param"
    }
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vss vss 0 0"
    foreach pin $pins {
        set points [list 0 0]
        set previous 0
        for {set step 1} {$step <= $steps} {incr step} {
            lappend points "{${pin}_t$step}" "{$previous}" "{${pin}_t$step+${pin}_r$step}" "{${pin}_v$step}"
            set previous "${pin}_v$step"
        }
        lappend lines "v[string tolower $pin] in_[string tolower $pin] 0 pwl([join $points { }])"
    }
    lappend lines "xcell [join [instance_nodes $cell $netlist $pins] { }] $cell"
    lappend lines "cz z 0 {cl}"
    return $lines
}

# Ports of a subcircuit in a SPICE file, in order
proc afra_deck::subckt_ports {cell path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$path holds no subcircuit $cell"
    }
    return $ports
}

# Nodes of the cell instance, in the netlist's port order
proc afra_deck::instance_nodes {cell netlist pins} {
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist; run signoff extract first"
    }
    set ports [subckt_ports $cell $netlist]
    set nodes {}
    foreach port $ports {
        if {$port in $pins} {
            lappend nodes in_[string tolower $port]
        } elseif {$port in {Z VDD VSS}} {
            lappend nodes [string tolower $port]
        } else {
            error "$netlist: port $port of $cell is neither an input, Z nor a supply"
        }
    }
    foreach pin [concat $pins Z VDD VSS] {
        if {$pin ni $ports} {
            error "$netlist: $cell has no port $pin"
        }
    }
    return $nodes
}

# Input steps of one case: a list, per step, of dicts of pin to
# {time ramp level}, the time being where the ramp starts
proc afra_deck::case_lines {corner pins steps case} {
    set vdd [dict get $corner vdd]
    set lines {}
    lappend lines "alterparam cl=[format_number [dict get $case load]]"
    set count 0
    foreach step [dict get $case steps] {
        incr count
        foreach pin $pins {
            lassign [dict get $step $pin] time ramp level
            lappend lines "alterparam ${pin}_t$count=[format_number $time]"
            lappend lines "alterparam ${pin}_r$count=[format_number $ramp]"
            lappend lines "alterparam ${pin}_v$count=[format_number [expr {$level * $vdd}]]"
        }
    }
    if {$count != $steps} {
        error "a case has $count input steps where the deck has $steps"
    }
    lappend lines "reset"
    lappend lines "tran 1p [format_number [dict get $case stop]] 0 10p"
    return $lines
}

# Measures of one output edge, echoed as "afra value NAME VALUE"
proc afra_deck::edge_lines {corner prefix pin input_edge output_edge from to} {
    set vdd [dict get $corner vdd]
    set half [format_number [expr {$vdd / 2}]]
    set low [format_number [expr {$vdd * 0.2}]]
    set high [format_number [expr {$vdd * 0.8}]]
    set input v(in_[string tolower $pin])
    set lines {}
    lappend lines "meas tran ${prefix}_delay trig $input val=$half td=[format_number $from] $input_edge=1 targ v(z) val=$half td=[format_number $from] $output_edge=1"
    if {$output_edge eq "rise"} {
        lappend lines "meas tran ${prefix}_slew trig v(z) val=$low td=[format_number $from] rise=1 targ v(z) val=$high td=[format_number $from] rise=1"
    } else {
        lappend lines "meas tran ${prefix}_slew trig v(z) val=$high td=[format_number $from] fall=1 targ v(z) val=$low td=[format_number $from] fall=1"
    }
    lappend lines "meas tran ${prefix}_supply integ i(vdd) from=[format_number $from] to=[format_number $to]"
    lappend lines "meas tran ${prefix}_input integ i(v[string tolower $pin]) from=[format_number $from] to=[format_number $to]"
    lappend lines "meas tran ${prefix}_end find v(z) at=[format_number [expr {$to - 1e-12}]]"
    foreach name {delay slew supply input end} {
        lappend lines "echo \"afra value ${prefix}_$name \$&${prefix}_$name\""
    }
    return $lines
}

# Level of Z at a time, to check a set-up step
proc afra_deck::level_lines {prefix at} {
    return [list \
        "meas tran ${prefix}_level find v(z) at=[format_number $at]" \
        "echo \"afra value ${prefix}_level \$&${prefix}_level\""]
}

proc afra_deck::write {path lines} {
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

# Values that a run echoed, as a dict; every name expected must be there
# with a number, or the run is refused
proc afra_deck::read_values {log expected} {
    if {![file exists $log]} {
        error "no ngspice output $log"
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    return [parse_values $text $expected $log]
}

# Values echoed as "afra value NAME VALUE"; every expected name must be
# there exactly once with a number
proc afra_deck::parse_values {text expected {origin "ngspice output"}} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^afra value (\S+)\s*(.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "$origin: no number for $name (read '$value')"
        }
        if {[dict exists $values $name]} {
            error "$origin: $name is given twice"
        }
        dict set values $name $value
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "$origin: ngspice gave no value for $name"
        }
    }
    return $values
}
