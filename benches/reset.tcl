#!/usr/bin/env tclsh
# Adder reset time

set reset_dir [file dirname [file normalize [info script]]]
source [file join $reset_dir hysteresis.tcl]
source [file join $reset_dir .. proof netlist.tcl]

namespace eval afra_reset {
    variable here $reset_dir
    variable ramp $afra_hysteresis::ramp
    variable load 23.4e-15
    variable step 10e-12
    variable bits 4

    # 15 + 0 + 1 at data_at, then NULL and RST together at null_at
    variable data_at 2e-9
    variable null_at 8e-9

    # RST of one copy falls well after NULL has passed, that of the
    # other 100 ps after the NULL edge, to show what an early release does
    variable late 4e-9
    variable early 100e-12
    variable end 16e-9
    variable data adder_reset.dat
}

# Port bits of the adder with the node each drives or reads in the deck
proc afra_reset::node {port} {
    return [string tolower [string map {[ _ ] ""} $port]]
}

# Input levels of 15 + 0 + 1
proc afra_reset::operand_levels {} {
    variable bits
    set levels [dict create CI0 0 CI1 1]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set levels "X0\[$bit\]" 0
        dict set levels "X1\[$bit\]" 1
        dict set levels "Y0\[$bit\]" 1
        dict set levels "Y1\[$bit\]" 0
    }
    return $levels
}

# Rails of the adder's gates, as nets inside the subcircuit
proc afra_reset::inner_rails {} {
    variable bits
    set result {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach rail {co0 co1 s0 s1} {
            lappend result ${rail}_$bit
        }
    }
    return $result
}

# Registered outputs of the adder, in the netlist's port order
proc afra_reset::outputs {ports} {
    return [lsearch -all -inline -regexp $ports {^(S[01]\[\d+\]|CO[01])$}]
}

proc afra_reset::pwl {points} {
    return "pwl([join [lmap value $points {afra_deck::format_number $value}] { }])"
}

# Deck of two adder copies on one set of inputs
proc afra_reset::deck {netlist cells corner} {
    variable ramp; variable load; variable step; variable data_at
    variable null_at; variable late; variable early; variable end; variable data
    set vdd [dict get $corner vdd]
    set lines {}
    lappend lines "* adder_reset: NULL through adder4_static from 15 + 0 + 1 with RST raised, at [dict get $corner name]"
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    foreach cell $cells {
        lappend lines ".include $cell"
    }
    lappend lines ".include $netlist"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vss vss 0 0"

    # operands and KI
    set levels [operand_levels]
    dict for {port level} $levels {
        if {$level} {
            set points [list 0 0 $data_at 0 [expr {$data_at + $ramp}] $vdd $null_at $vdd [expr {$null_at + $ramp}] 0]
            lappend lines "v[node $port] [node $port] 0 [pwl $points]"
        } else {
            lappend lines "v[node $port] [node $port] 0 0"
        }
    }
    lappend lines "vki ki 0 $vdd"

    # RST of each copy: power-up reset, then raised with NULL
    foreach {copy release} [list late $late early $early] {
        set fall [expr {$null_at + $release}]
        set points [list 0 $vdd 1e-9 $vdd [expr {1e-9 + $ramp}] 0 $null_at 0 \
            [expr {$null_at + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0]
        lappend lines "vrst_$copy rst_$copy 0 [pwl $points]"
    }

    # the two copies, wired by the netlist's port order
    set ports [dict get [afra_netlist::read_spice $netlist adder4_static [file dirname $afra_reset::here]] ports]
    foreach copy {late early} {
        set nodes {}
        foreach port $ports {
            switch -regexp -- $port {
                {^VDD$} {lappend nodes vdd}
                {^VSS$} {lappend nodes vss}
                {^KI$} {lappend nodes ki}
                {^RST$} {lappend nodes rst_$copy}
                {^(S[01]\[\d+\]|CO[01])$} {lappend nodes ${copy}_[node $port]}
                default {
                    if {![dict exists $levels $port]} {
                        error "$netlist: port $port of adder4_static is neither an operand, KI, RST, an output nor a supply"
                    }
                    lappend nodes [node $port]
                }
            }
        }
        lappend lines "x$copy [join $nodes { }] adder4_static"
        foreach port [outputs $ports] {
            lappend lines "c${copy}_[node $port] ${copy}_[node $port] 0 [afra_deck::format_number $load]"
        }
    }

    # waves
    set vectors {}
    foreach rail [inner_rails] {
        lappend vectors "v(xlate.$rail)"
    }
    foreach copy {late early} {
        foreach port [outputs $ports] {
            lappend vectors "v(${copy}_[node $port])"
        }
    }
    lappend lines ".control"
    lappend lines "tran [afra_deck::format_number $step] [afra_deck::format_number $end] 0 [afra_deck::format_number $step]"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata $data [join $vectors { }]"
    lappend lines ".endc"
    lappend lines ".end"
    return [list [join $lines \n]\n $vectors $ports]
}

# Judge the waves and return the figures
proc afra_reset::evaluate {path vectors ports vdd} {
    variable ramp; variable data_at; variable null_at; variable late; variable early; variable end
    set waves [afra_hysteresis::read_waves $path $vectors]
    set times [dict get $waves time]
    set errors {}

    # registered 15 + 0 + 1 just before NULL
    set sampled [expr {$null_at - 0.1e-9}]
    set want [dict create CO1 1 CO0 0]
    foreach bit {0 1 2 3} {
        dict set want "S0\[$bit\]" 1
        dict set want "S1\[$bit\]" 0
    }
    foreach port [outputs $ports] {
        set value [afra_hysteresis::value_at $times [dict get $waves "v(late_[node $port])"] $sampled]
        if {[dict get $want $port] ? $value < 0.9 * $vdd : $value > 0.1 * $vdd} {
            lappend errors "$port is [format %.3f $value] V before NULL, not [dict get $want $port]"
        }
    }

    # NULL latency: the last inner rail to fall below 10% of VDD
    set edge [expr {$null_at + $ramp / 2}]
    set release [expr {$null_at + $late}]
    set latency 0.0
    set slowest ""
    foreach rail [inner_rails] {
        set delay [afra_hysteresis::fall_time $times [dict get $waves "v(xlate.$rail)"] $edge $release [expr {0.1 * $vdd}]]
        if {$delay eq ""} {
            lappend errors "$rail is still above 10% of VDD when RST falls"
            continue
        }
        if {$delay > $latency} {
            set latency $delay
            set slowest $rail
        }
    }

    # outputs after each release
    set reset_held 1
    set early_set {}
    foreach port [outputs $ports] {
        lassign [afra_hysteresis::extremes $times [dict get $waves "v(late_[node $port])"] $release $end] low high
        if {$high > 0.1 * $vdd} {
            set reset_held 0
            lappend errors "$port of the late copy reaches [format %.3f $high] V after the release"
        }
        if {[afra_hysteresis::value_at $times [dict get $waves "v(early_[node $port])"] $end] > 0.5 * $vdd} {
            lappend early_set $port
        }
    }
    return [dict create latency $latency slowest $slowest reset_held $reset_held early_set $early_set errors $errors]
}

proc afra_reset::run {root corner_name {dir ""}} {
    set corner [afra_setup::corner $corner_name]
    set netlist [file join $root build blocks adder4_static.spice]
    if {![file exists $netlist]} {
        error "no netlist $netlist; make netlists writes it"
    }
    set cells [lmap cell {afra_inv_1 afra_th22n_1 afra_th23s_1 afra_th34w2s_1} {file join $root cells $cell $cell.spice}]
    if {$dir eq ""} {
        set dir [file join $root build reset $corner_name]
    }
    file mkdir $dir
    file delete [file join $dir $afra_reset::data]
    afra_deck::spiceinit $dir
    lassign [deck $netlist $cells $corner] text vectors ports
    set chan [open [file join $dir adder_reset.sp] w]
    puts -nonewline $chan $text
    close $chan
    puts "reset: ngspice on the schematic adder at $corner_name in $dir"
    if {[catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c "cd '$dir' && ngspice -b adder_reset.sp > adder_reset.log 2>&1"} message]} {
        error "ngspice failed; see [file join $dir adder_reset.log]"
    }
    return [evaluate [file join $dir $afra_reset::data] $vectors $ports [dict get $corner vdd]]
}

proc afra_reset::main {arguments} {
    global reset_dir
    set root [file dirname $reset_dir]
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh benches/reset.tcl CORNER"
        exit 2
    }
    set figures [run $root [lindex $arguments 0]]
    puts "reset: NULL passes the adder [format %.0f [expr {[dict get $figures latency] * 1e12}]] ps after the input edge (last rail [dict get $figures slowest])"
    if {[dict get $figures reset_held]} {
        puts "reset: released [format %.1f [expr {$afra_reset::late * 1e9}]] ns after the edge, every register stays NULL"
    }
    set early [dict get $figures early_set]
    puts "reset: released [format %.0f [expr {$afra_reset::early * 1e12}]] ps after the edge, [expr {[llength $early] ? "[join $early {, }] set again" : "no register sets"}]"
    foreach error [dict get $figures errors] {
        puts "reset: error: $error"
    }
    if {[llength [dict get $figures errors]]} {
        exit 1
    }
}

if {[info script] eq $::argv0} {
    if {[catch {afra_reset::main $argv} message]} {
        puts stderr "reset: $message"
        exit 1
    }
}
