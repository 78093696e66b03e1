# Adder reset time tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches reset.tcl]
source [file join $root tests waves.tcl]
source [file join $root tests paths.tcl]

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_reset]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

set vdd 1.08
set edge [expr {$afra_reset::null_at + $afra_reset::ramp / 2}]
lassign [afra_reset::deck [file join $root blocks adder4_static.spice] {} [afra_setup::corner ss]] text vectors ports

# Waves of a good run: 15 + 0 + 1 registered, every inner rail low by
# the edge, every register low after RST
proc good_waves {} {
    global vdd
    set waves [dict create]
    foreach rail [afra_reset::inner_rails] {
        dict set waves "v(xlate.$rail)" {0 0 16e-9 0}
    }
    foreach copy {late early} {
        foreach port [afra_reset::outputs $::ports] {
            set high [expr {[regexp {^(S0|CO1)} $port] ? $vdd : 0}]
            dict set waves "v(${copy}_[afra_reset::node $port])" [list 0 0 3e-9 0 4e-9 $high 8.2e-9 $high 8.4e-9 0 16e-9 0]
        }
    }
    return $waves
}

# Falling wave of one rail, from VDD to 0 over 100 ps at a time
proc falling {at} {
    global vdd
    return [list 0 $vdd $at $vdd [expr {$at + 100e-12}] 0 16e-9 0]
}

proc evaluate {waves} {
    global vectors ports vdd
    afra_reset::evaluate [write_waves $waves $vectors] $vectors $ports $vdd
}

test good-run "a clean run has no error and holds the late copy" -body {
    set figures [evaluate [good_waves]]
    list [dict get $figures errors] [dict get $figures reset_held] [dict get $figures early_set]
} -result {{} 1 {}}

# A 100 ps fall from VDD passes 10% of VDD 90 ps after it starts
test slowest-first-order "the later of two unequal falls sets the latency" -body {
    set waves [good_waves]
    dict set waves v(xlate.co1_0) [falling [expr {$edge + 0.5e-9}]]
    dict set waves v(xlate.s0_3) [falling [expr {$edge + 2.0e-9}]]
    set figures [evaluate $waves]
    list [format %.0f [expr {[dict get $figures latency] * 1e12}]] [dict get $figures slowest]
} -result {2090 s0_3}

test slowest-other-order "the same falls on the other rails give the other rail" -body {
    set waves [good_waves]
    dict set waves v(xlate.co1_0) [falling [expr {$edge + 2.0e-9}]]
    dict set waves v(xlate.s0_3) [falling [expr {$edge + 0.5e-9}]]
    set figures [evaluate $waves]
    list [format %.0f [expr {[dict get $figures latency] * 1e12}]] [dict get $figures slowest]
} -result {2090 co1_0}

test rail-high-at-release "a rail still above 10% of VDD when RST falls is an error" -body {
    set waves [good_waves]
    set release [expr {$afra_reset::null_at + $afra_reset::late}]
    dict set waves v(xlate.s1_2) [list 0 $vdd [expr {$release + 1e-12}] [expr {0.1 * $vdd + 0.001}] [expr {$release + 10e-12}] 0 16e-9 0]
    dict get [evaluate $waves] errors
} -result {{s1_2 is still above 10% of VDD when RST falls}}

test rail-just-low "a rail just below 10% of VDD at the release is not" -body {
    set waves [good_waves]
    set release [expr {$afra_reset::null_at + $afra_reset::late}]
    dict set waves v(xlate.s1_2) [list 0 $vdd [expr {$release - 100e-12}] [expr {0.1 * $vdd - 0.001}] [expr {$release + 10e-12}] 0 16e-9 0]
    dict get [evaluate $waves] errors
} -result {}

test register-sets-again "a late-copy register that rises after the release is an error" -body {
    set waves [good_waves]
    dict set waves v(late_co1) {0 0 3e-9 0 4e-9 1.08 8.2e-9 1.08 8.4e-9 0 13e-9 0 13.2e-9 0.2 16e-9 0.2}
    set figures [evaluate $waves]
    list [dict get $figures reset_held] [dict get $figures errors]
} -result {0 {{CO1 of the late copy reaches 0.200 V after the release}}}

test early-copy "early-copy registers high at the end are listed" -body {
    set waves [good_waves]
    dict set waves v(early_s0_3) {0 0 3e-9 0 4e-9 1.08 16e-9 1.08}
    dict get [evaluate $waves] early_set
} -result {{S0[3]}}

test wrong-data "a register that misses 15 + 0 + 1 is an error" -body {
    set waves [good_waves]
    dict set waves v(late_s1_1) {0 0 3e-9 0 4e-9 1.08 8.2e-9 1.08 8.4e-9 0 16e-9 0}
    dict set waves v(late_s0_1) {0 0 16e-9 0}
    dict get [evaluate $waves] errors
} -result {{S0[1] is 0.000 V before NULL, not 1} {S1[1] is 1.080 V before NULL, not 0}}

test missing-waves "a missing output file is refused" -body {
    afra_reset::evaluate [file join [temporaryDirectory] none.dat] $vectors $ports $vdd
} -returnCodes error -match glob -result {no simulation output *none.dat}

test garbled-waves "a garbled line is refused" -body {
    set path [write_waves [good_waves] $vectors garbled.dat]
    set chan [open $path a]
    puts $chan "1.7e-08 x"
    close $chan
    afra_reset::evaluate $path $vectors $ports $vdd
} -returnCodes error -match glob -result {*garbled.dat line *: 2 fields, not *}

test missing-vector "an output without an inner rail is refused" -body {
    afra_reset::evaluate [write_waves [good_waves] $vectors] [concat $vectors v(xlate.co1_9)] $ports $vdd
} -returnCodes error -match glob -result {*has no column v(xlate.co1_9)}

test deck-unknown-port "a netlist port that the deck cannot drive is refused" -body {
    set path [makeFile {} adder4_static.spice]
    set chan [open [file join $root blocks adder4_static.spice] r]
    set text [read $chan]
    close $chan
    set chan [open $path w]
    puts -nonewline $chan [string map {" CI1 KI RST " " CI1 KI TE RST "} $text]
    close $chan
    afra_reset::deck $path {} [afra_setup::corner ss]
} -returnCodes error -match glob -result {*adder4_static.spice: port TE of adder4_static is neither an operand, KI, RST, an output nor a supply}

# The NULL of 15 + 0 + 1 falls through the 1-rail carries of bits 0 to
# 3 and then the 0-rail sum of bit 3. Summing the ss Liberty's delays
# along that path, with each net loaded by its fanout's pins and each
# slew handed on, and adding the time from 50% to 10% of the last fall,
# gives a second figure for the simulated latency. The rising path of
# the same gates is about a third faster, so the band also tells the
# edges apart.
proc liberty_latency {edge} {
    global root
    set library [afra_lib::library [file join $root lib afra_ss_1p08V_125C.lib]]
    set carry [expr {[pin_capacitance $library afra_th34w2s_1 A] + [pin_capacitance $library afra_th23s_1 C]
        + [pin_capacitance $library afra_th34w2s_1 D]}]
    set last_carry [expr {[pin_capacitance $library afra_th34w2s_1 A] + [pin_capacitance $library afra_th22n_1 A]}]
    set register [pin_capacitance $library afra_th22n_1 A]
    set slew [expr {[lindex [afra_setup::pick_point] 0] * 1e-9}]
    lassign [arc $library afra_th23s_1 A $edge $slew $carry] total slew
    foreach load [list $carry $carry $last_carry] {
        lassign [arc $library afra_th23s_1 C $edge $slew $load] delay slew
        set total [expr {$total + $delay}]
    }
    lassign [arc $library afra_th34w2s_1 A $edge $slew $register] delay slew
    return [expr {$total + $delay + $slew * 40.0 / 60.0}]
}

test latency-against-liberty "the simulated NULL latency at ss lies within 15% of the Liberty's path, and outside it for the rising path" -body {
    if {![file exists [file join $root build blocks adder4_static.spice]]} {
        error "no build/blocks/adder4_static.spice; make test builds it first"
    }
    set figures [afra_reset::run $root ss [makeDirectory ngspice]]
    set simulated [dict get $figures latency]
    set falling [liberty_latency fall]
    set rising [liberty_latency rise]
    puts "  simulated [format %.0f [expr {$simulated * 1e12}]] ps, Liberty fall path [format %.0f [expr {$falling * 1e12}]] ps, rise path [format %.0f [expr {$rising * 1e12}]] ps"
    list [expr {abs($simulated / $falling - 1) < 0.15}] [expr {abs($simulated / $rising - 1) < 0.15}] \
        [dict get $figures errors] [dict get $figures reset_held] [expr {[llength [dict get $figures early_set]] > 0}]
} -result {1 0 {} 1 1}

cleanupTests
