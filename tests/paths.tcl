# Liberty paths for bench tests

# Liberty delay of one arc, interpolated between the table's points
proc interpolate {library node slew load} {
    set table [afra_lib::table $library $node arc]
    set x [expr {$slew / [dict get $library units time]}]
    set y [expr {$load / [dict get $library units capacitance]}]
    set corners {}
    foreach axis {1 2} target [list $x $y] {
        set points [dict get $table index_$axis]
        for {set index 0} {$index < [llength $points] - 2} {incr index} {
            if {$target <= [lindex $points $index+1]} break
        }
        set low [lindex $points $index]
        set high [lindex $points $index+1]
        lappend corners $index [expr {($target - $low) / ($high - $low)}]
    }
    lassign $corners row u column v
    set rows [dict get $table rows]
    set value [expr {(1 - $u) * (1 - $v) * [lindex $rows $row $column]
        + (1 - $u) * $v * [lindex $rows $row $column+1]
        + $u * (1 - $v) * [lindex $rows $row+1 $column]
        + $u * $v * [lindex $rows $row+1 $column+1]}]
    return [expr {$value * [dict get $library units time]}]
}

proc pin_capacitance {library cell name} {
    foreach pin [afra_lib::children [dict get $library cells $cell] pin] {
        if {[lindex [dict get $pin arguments] 0] eq $name} {
            return [expr {[afra_lib::attribute $pin capacitance] * [dict get $library units capacitance]}]
        }
    }
    error "no pin $name on $cell"
}

# Delay and output slew of one arc of Z
proc arc {library cell input edge slew load} {
    set output [afra_hysteresis::output_pin $cell $library]
    foreach timing [afra_lib::children $output timing] {
        if {[afra_lib::attribute $timing related_pin] ne $input} continue
        return [list [interpolate $library [afra_lib::item $timing group cell_$edge] $slew $load] \
            [interpolate $library [afra_lib::item $timing group ${edge}_transition] $slew $load]]
    }
    error "no arc from $input on $cell"
}

# Wiring capacitance of every net of an extracted netlist, coupling
# capacitors counted on both their nets
proc net_wiring {netlist} {
    set caps [dict create]
    set chan [open $netlist r]
    set lines [split [read $chan] \n]
    close $chan
    foreach line $lines {
        if {![string match {C*} $line]} continue
        lassign [regexp -all -inline {\S+} $line] name one other value
        if {![string is double -strict $value]} {
            error "$netlist: capacitor $name has value '$value'"
        }
        foreach net [list $one $other] {
            dict set caps $net [expr {([dict exists $caps $net] ? [dict get $caps $net] : 0.0) + $value}]
        }
    }
    return $caps
}
