# Adder wavefront bench tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches wavefront.tcl]
source [file join $root tests waves.tcl]
source [file join $root tests paths.tcl]

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_wavefront]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

set vdd 1.2
set period [afra_wavefront::period tt]
set ramp $afra_wavefront::ramp
set ports [afra_wavefront::ports static $root]
set vectors [afra_wavefront::vectors $ports]
set outputs [afra_reset::outputs $ports]
set steps [afra_wavefront::schedule]
set end [expr {[afra_wavefront::seconds [dict get [lindex $steps end] until] $period] + 0.1e-9}]

# Start, source edge and check time of one step of the schedule
proc step_times {kind number} {
    global steps period ramp
    foreach step $steps {
        if {[dict get $step kind] eq $kind && [dict get $step number] == $number} {
            set at [afra_wavefront::seconds [dict get $step at] $period]
            set until [afra_wavefront::seconds [dict get $step until] $period]
            set release [expr {$kind eq "reset" ? [afra_wavefront::seconds [dict get $step release] $period] : ""}]
            return [list $at [expr {$at + $ramp / 2}] $until $release]
        }
    }
    error "no $kind step $number"
}

# Waves of a good run: each rail moves 1 ns after its step's edge and
# takes 100 ps, so it passes 90% or 10% of VDD 1090 ps after the edge.
# sums overrides the registered sum of a DATA step, by its number.
proc good_waves {{sums {}}} {
    global steps outputs vdd end ports
    set waves [dict create]
    foreach port $outputs {
        dict set waves "v([afra_reset::node $port])" {0 0}
    }
    set levels [dict create]
    foreach step $steps {
        lassign [step_times [dict get $step kind] [dict get $step number]] at edge
        set move [expr {$edge + 1e-9}]
        if {[dict get $step kind] eq "data"} {
            set operands [dict get $step operands]
            if {[dict exists $sums [dict get $step number]]} {
                set operands [list [dict get $sums [dict get $step number]] 0 0]
            }
            set levels [afra_wavefront::output_levels $operands]
        } else {
            set levels [dict map {port level} $levels {expr {0}}]
        }
        dict for {port level} $levels {
            set vector "v([afra_reset::node $port])"
            set points [dict get $waves $vector]
            set previous [lindex $points end]
            set next [expr {$level ? $vdd : 0}]
            if {$next != $previous} {
                dict lappend waves $vector $move $previous [expr {$move + 100e-12}] $next
            }
        }
    }
    foreach port $outputs {
        set vector "v([afra_reset::node $port])"
        dict lappend waves $vector $end [lindex [dict get $waves $vector] end]
    }
    foreach rail [afra_reset::inner_rails] {
        dict set waves "v(xadder.$rail)" [list 0 0 $end 0]
    }
    dict set waves i(vadder) [list 0 0 $end 0]
    return $waves
}

# Points with new values at some of their times, which must be exact
proc replace_values {points changes} {
    foreach {time value} $changes {
        set index [lsearch -exact -real [lmap {t v} $points {set t}] $time]
        if {$index < 0} {
            error "no point at $time"
        }
        lset points [expr {2 * $index + 1}] $value
    }
    return $points
}

proc evaluate {waves} {
    global vectors ports period vdd
    afra_wavefront::evaluate [write_waves $waves $vectors] $ports $period $vdd
}

proc figure {evaluation name} {
    global period
    foreach line [afra_wavefront::figures $evaluation $period] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    return ""
}

# Points with their times moved, each old time given exactly
proc retime {points changes} {
    foreach {old new} $changes {
        set index [lsearch -exact -real [lmap {t v} $points {set t}] $old]
        if {$index < 0} {
            error "no point at $old"
        }
        lset points [expr {2 * $index}] $new
    }
    return $points
}

# Wave of an output whose DATA 1 rise starts at a given time, not 1 ns
# after the edge
proc late_rise {waves vector start} {
    lassign [step_times data 1] - edge
    set move [expr {$edge + 1e-9}]
    return [retime [dict get $waves $vector] [list $move $start [expr {$move + 100e-12}] [expr {$start + 100e-12}]]]
}

# Operands. Wavefronts 2 to 9 give every bit each of its 8 input
# combinations once, and the first and tenth are a full ripple.
set derived [afra_wavefront::operands]

proc coverage_error {sets} {
    if {[catch {afra_wavefront::coverage $sets 2} message]} {
        return $message
    }
    return ""
}

# Problems that a coverage error names, one a line
proc problems {message} {
    set prefix "the operands do not give every bit each input combination once: "
    if {![string match "$prefix*" $message]} {
        return [list "not a coverage error: $message"]
    }
    return [split [string range $message [string length $prefix] end] \;]
}

test operands-derived "a full ripple, then the eight sets of the derivation" -body {
    list [llength $derived] $derived [expr {$derived eq [afra_wavefront::operands]}]
} -result {9 {{15 0 1} {0 0 0} {0 14 1} {14 1 0} {4 5 1} {11 10 0} {1 14 1} {15 1 0} {15 15 1}} 1}

test operands-tenth "the tenth DATA set is the first again, before the reset" -body {
    set last [lindex $steps end-1]
    list [dict get $last kind] [dict get $last number] [dict get $last operands] [dict get [lindex $steps end] kind]
} -result {data 10 {15 0 1} reset}

test operands-cover "every bit sees each of its 8 combinations once in wavefronts 2 to 9" -body {
    coverage_error [lrange $derived 1 end]
} -result {}

test operands-carry "the carry into a bit is that of the lower bits' sum" -body {
    list [afra_wavefront::carry_into {15 0 1} 0] [afra_wavefront::carry_into {15 0 1} 4] \
        [afra_wavefront::carry_into {14 1 0} 3] [afra_wavefront::carry_into {4 5 1} 3] \
        [afra_wavefront::carry_into {4 5 1} 1]
} -result {1 1 0 1 1}

# Flipping bit 3 of X in wavefront 4 (14 + 1 + 0, x y c = 1 0 0 at bit 3)
# gives bit 3 0 0 0 twice and 1 0 0 never, and leaves bits 0 to 2 whole
test coverage-one-bit "one bit that misses a combination and repeats another is named" -body {
    set sets [lrange $derived 1 end]
    lset sets 2 0 [expr {[lindex $sets 2 0] ^ 8}]
    lsort [lmap problem [problems [coverage_error $sets]] {string trim $problem}]
} -result {{bit 3 never sees x=1 y=0 c=0} {bit 3 sees x=0 y=0 c=0 in wavefronts 2 and 4}}

test coverage-repeated "a ninth set repeats its combination at every bit" -body {
    set sets [lrange $derived 1 end]
    lappend sets [lindex $sets 3]
    lmap problem [problems [coverage_error $sets]] {string trim $problem}
} -result {{bit 0 sees x=0 y=1 c=1 in wavefronts 5 and 10} {bit 1 sees x=0 y=0 c=1 in wavefronts 5 and 10} {bit 2 sees x=1 y=1 c=0 in wavefronts 5 and 10} {bit 3 sees x=0 y=0 c=1 in wavefronts 5 and 10}}

test coverage-missing "seven sets miss the last combination at every bit" -body {
    lmap problem [problems [coverage_error [lrange $derived 1 end-1]]] {string trim $problem}
} -result {{bit 0 never sees x=1 y=1 c=1} {bit 1 never sees x=1 y=1 c=1} {bit 2 never sees x=1 y=1 c=1} {bit 3 never sees x=1 y=1 c=1}}

test coverage-largest "an operand of 15 is taken and one of 16 is refused" -body {
    set sets [lrange $derived 1 end]
    set taken [coverage_error $sets]
    lset sets 6 0 16
    list $taken [coverage_error $sets]
} -result {{} {wavefront 8 has X = '16', not an integer from 0 to 15}}

test coverage-garbled "a garbled operand is refused with its wavefront" -body {
    set results {}
    foreach change {{0 1 -1} {1 2 2} {2 0 x3} {3 {4 5}}} {
        set sets [lrange $derived 1 end]
        lset sets {*}$change
        lappend results [coverage_error $sets]
    }
    set results
} -result {{wavefront 2 has Y = '-1', not an integer from 0 to 15} {wavefront 3 has CI = '2', not 0 or 1} {wavefront 4 has X = 'x3', not an integer from 0 to 15} {wavefront 5 has operands '4 5', not X Y CI}}

test deck-operands "the committed deck's operands are the bench's, and cover every bit" -body {
    set sets [afra_wavefront::deck_operands [file join $root benches wavefront_static.sp]]
    list [expr {$sets eq $derived}] [coverage_error [lrange $sets 1 end]]
} -result {1 {}}

proc deck_with {name lines} {
    makeFile [join [concat {{* wavefront_static: a deck}} $lines {{vss vss 0 0}}] \n] $name
}

test deck-operands-none "a deck without an operands line is refused" -body {
    afra_wavefront::deck_operands [deck_with none.sp {}]
} -returnCodes error -match glob -result {*none.sp has 0 operands lines, not one}

test deck-operands-twice "a deck with two operands lines is refused" -body {
    set line "* Operands X + Y + CI: 15 + 0 + 1"
    afra_wavefront::deck_operands [deck_with twice.sp [list $line $line]]
} -returnCodes error -match glob -result {*twice.sp has 2 operands lines, not one}

test deck-operands-garbled "a garbled operand in the deck's line is refused" -body {
    afra_wavefront::deck_operands [deck_with garbled.sp {{* Operands X + Y + CI: 15 + 0 + 1, 0 + 0}}]
} -returnCodes error -match glob -result {*garbled.sp has operands '0 + 0', not X + Y + CI}

test deck-operands-missing "a missing deck is refused" -body {
    afra_wavefront::deck_operands [file join [temporaryDirectory] nodeck.sp]
} -returnCodes error -match glob -result {no deck *nodeck.sp}

test run-stale-deck "the run refuses a deck whose operands are not the bench's" -body {
    set copy [file join [temporaryDirectory] stale]
    file mkdir [file join $copy benches]
    set chan [open [file join $root benches wavefront_static.sp] r]
    set text [read $chan]
    close $chan
    set chan [open [file join $copy benches wavefront_static.sp] w]
    puts -nonewline $chan [string map {"CI: 15 + 0 + 1, 0 + 0 + 0," "CI: 15 + 0 + 1, 0 + 0 + 1,"} $text]
    close $chan
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set ::env($name) x
    }
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) 1.2
    set code [catch {afra_wavefront::run static $copy} message]
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        unset ::env($name)
    }
    array set ::env $saved
    list $code $message
} -cleanup {
    file delete -force [file join [temporaryDirectory] stale]
} -match glob -result {1 {*stale/benches/wavefront_static.sp holds other operands than the bench; make benches writes it again}}

test sum-levels "15 + 0 + 1 registers 16" -body {
    set levels [afra_wavefront::output_levels {15 0 1}]
    list [dict get $levels CO1] [dict get $levels CO0] [lmap bit {0 1 2 3} {dict get $levels "S1\[$bit\]"}] \
        [lmap bit {0 1 2 3} {dict get $levels "S0\[$bit\]"}]
} -result {1 0 {0 0 0 0} {1 1 1 1}}

test good-run "a clean run has no error and gives each latency" -body {
    set evaluation [evaluate [good_waves]]
    list [dict get $evaluation errors] [figure $evaluation errors] [figure $evaluation data_ps_1] \
        [figure $evaluation null_ps_9] [figure $evaluation data_ps_10] [figure $evaluation reset_null_ps]
} -result {{} 0 1090.0 1090.0 1090.0 0.0}

# DATA 1 is 15 + 0 + 1, which raises S0[3] and CO1
test slowest-first-order "the later of two unequal rises sets the latency" -body {
    set waves [good_waves]
    lassign [step_times data 1] at edge
    dict set waves v(s0_3) [late_rise $waves v(s0_3) [expr {$edge + 2e-9}]]
    dict set waves v(co1) [late_rise $waves v(co1) [expr {$edge + 1.5e-9}]]
    set evaluation [evaluate $waves]
    list [figure $evaluation data_ps_1] [dict get [lindex [dict get $evaluation steps] 0] slowest]
} -result {2090.0 {S0[3]}}

test slowest-other-order "the same rises on the other rails give the other rail" -body {
    set waves [good_waves]
    lassign [step_times data 1] at edge
    dict set waves v(s0_3) [late_rise $waves v(s0_3) [expr {$edge + 1.5e-9}]]
    dict set waves v(co1) [late_rise $waves v(co1) [expr {$edge + 2e-9}]]
    set evaluation [evaluate $waves]
    list [figure $evaluation data_ps_1] [dict get [lindex [dict get $evaluation steps] 0] slowest]
} -result {2090.0 CO1}

# A 100 ps rise passes 90% of VDD 90 ps after it starts
test data-just-in-time "a rail that passes 90% of VDD 1 ps before the check is complete" -body {
    set waves [good_waves]
    lassign [step_times data 1] at edge check
    dict set waves v(s0_3) [late_rise $waves v(s0_3) [expr {$check - 91e-12}]]
    set evaluation [evaluate $waves]
    list [dict get $evaluation errors] [figure $evaluation data_margin_ps]
} -result {{} 1.0}

test data-too-late "a half period just under the latency is an error" -body {
    set waves [good_waves]
    lassign [step_times data 1] at edge check
    dict set waves v(s0_3) [late_rise $waves v(s0_3) [expr {$check - 89e-12}]]
    set evaluation [evaluate $waves]
    list [dict get $evaluation errors] [figure $evaluation data_ps_1] [dict get [lindex [dict get $evaluation steps] 0] slowest]
} -result {{{DATA 1: S0[3] is 1.068 V at the check, under 90% of VDD}} {} {S0[3], missed the check}}

# S0[1] is high in DATA 1 and DATA 2, so it may sit at a level over
# the NULL check between them
proc null_level {level} {
    set waves [good_waves]
    lassign [step_times null 1] - edge
    lassign [step_times data 2] - next
    dict set waves v(s0_1) [replace_values [dict get $waves v(s0_1)] \
        [list [expr {$edge + 1e-9 + 100e-12}] $level [expr {$next + 1e-9}] $level]]
    return $waves
}

test null-at-limit "a rail at 10% of VDD at the NULL check has returned" -body {
    dict get [evaluate [null_level [expr {0.1 * $vdd}]]] errors
} -result {}

test null-above-limit "a rail 1 mV above 10% of VDD at the NULL check is an error" -body {
    dict get [evaluate [null_level [expr {0.1 * $vdd + 0.001}]]] errors
} -result {{NULL 1: S0[1] is 0.121 V at the check, over 10% of VDD}}

# DATA 2 is 0 + 0 + 0 = 0; 2 differs in bit 1
test sum-bit-wrong "a sum one bit wrong is an error on both rails of that bit" -body {
    dict get [evaluate [good_waves {2 2}]] errors
} -result {{DATA 2: S0[1] is 0.000 V at the check, under 90% of VDD} {DATA 2: S1[1] reaches 1.200 V, over 10% of VDD}}

test reset-sets-again "a register that rises after RST falls is an error" -body {
    set waves [good_waves]
    lassign [step_times reset 10] at edge check release
    set points [dict get $waves v(co1)]
    dict set waves v(co1) [concat [lrange $points 0 end-2] [list [expr {$release + 0.2e-9}] 0 \
        [expr {$release + 0.3e-9}] $vdd $end $vdd]]
    dict get [evaluate $waves] errors
} -result {{reset: CO1 reaches 1.200 V in the period after RST falls}}

test reset-never-cleared "a register still high when RST falls is an error" -body {
    set waves [good_waves]
    dict set waves v(s0_2) [concat [lrange [dict get $waves v(s0_2)] 0 end-6] [list $end $vdd]]
    dict get [evaluate $waves] errors
} -result {{reset: S0[2] reaches 1.200 V in the period after RST falls}}

test reset-at-limit "a register at 10% of VDD after RST falls has been cleared" -body {
    set waves [good_waves]
    lassign [step_times reset 10] at edge check release
    set points [dict get $waves v(co1)]
    dict set waves v(co1) [concat [lrange $points 0 end-2] [list $release 0 [expr {$release + 0.1e-9}] \
        [expr {0.1 * $vdd}] $end [expr {0.1 * $vdd}]]]
    dict get [evaluate $waves] errors
} -result {}

test reset-latency "the gates' NULL latency under RST is the last inner rail to fall" -body {
    set waves [good_waves]
    lassign [step_times reset 10] at edge
    dict set waves v(xadder.s0_3) [list 0 0 $at 0 [expr {$at + 0.1e-9}] $vdd [expr {$edge + 2e-9}] $vdd \
        [expr {$edge + 2.1e-9}] 0 $end 0]
    dict set waves v(xadder.co1_2) [list 0 0 $at 0 [expr {$at + 0.1e-9}] $vdd [expr {$edge + 1e-9}] $vdd \
        [expr {$edge + 1.1e-9}] 0 $end 0]
    set evaluation [evaluate $waves]
    list [figure $evaluation reset_null_ps] [dict get [lindex [dict get $evaluation steps] end] slowest]
} -result {2090.0 s0_3}

test missing-waves "a missing output file is refused" -body {
    afra_wavefront::evaluate [file join [temporaryDirectory] none.dat] $ports $period $vdd
} -returnCodes error -match glob -result {no simulation output *none.dat}

test garbled-waves "a garbled line is refused" -body {
    set path [write_waves [good_waves] $vectors garbled.dat]
    set chan [open $path a]
    puts $chan "[format %.6e $end] [lrepeat [llength $vectors] 0.0x]"
    close $chan
    afra_wavefront::evaluate $path $ports $period $vdd
} -returnCodes error -match glob -result {*garbled.dat line *: 0.0x is not a number}

test missing-current "waves without the adder's supply current are refused" -body {
    set waves [good_waves]
    dict unset waves i(vadder)
    set path [write_waves $waves [lrange $vectors 0 end-1] nocurrent.dat]
    afra_wavefront::evaluate $path $ports $period $vdd
} -returnCodes error -match glob -result {*nocurrent.dat has no column i(vadder)}

test short-waves "waves that end before the last check are refused" -body {
    set path [write_waves [good_waves] $vectors short.dat]
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set chan [open $path w]
    puts $chan [join [lmap line $lines {expr {[lindex $line 0] eq "time" || [lindex $line 0] < 30e-9 ? $line : [continue]}}] \n]
    close $chan
    afra_wavefront::evaluate $path $ports $period $vdd
} -returnCodes error -match glob -result {no point at * s: the output runs from 0 to *}

test unknown-corner "a corner without a period is refused" -body {
    afra_wavefront::period ff
} -returnCodes error -result {corner 'ff' has no wavefront period; the bench knows tt and ss}

test unknown-style "a style that names no adder netlist is refused" -body {
    afra_wavefront::ports nostyle $root
} -returnCodes error -match glob -result {no netlist *blocks/adder4_nostyle.spice}

test run-outside-signoff "the run needs signoff's environment" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set code [catch {afra_wavefront::run static $root} message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_DIR is not set; signoff runs this as the bench's command}}

test run-bad-supply "a supply that is not a voltage is refused" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set ::env($name) x
    }
    set ::env(SIGNOFF_VDD) 1.2V
    set code [catch {afra_wavefront::run static $root} message]
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        unset ::env($name)
    }
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_VDD is '1.2V', not a supply voltage}}

test nets-present "the extracted adder names every gate output" -body {
    afra_wavefront::missing_nets [file join $root build extracted adder4_static.spice] adder4_static \
        [afra_reset::inner_rails]
} -result {}

test nets-missing "a netlist that lacks gate outputs lists them" -body {
    set path [makeFile [join {
        "* adder4_static, unmatched"
        ".subckt adder4_static CI0 CI1 VDD VSS"
        "X0 co0_0 CI0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u"
        "X1 co0_1 CI1 net@(1.2,0.58)"
        "+ VSS sg13_lv_nmos w=0.5u l=0.13u"
        ".ends adder4_static"
        ".subckt other co1_0 s0_0"
        ".ends other"
    } \n] unmatched.spice]
    afra_wavefront::missing_nets $path adder4_static {co0_0 co0_1 co1_0 s0_0}
} -result {co1_0 s0_0}

test nets-no-subckt "a netlist without the adder is refused" -body {
    set path [makeFile "* empty\n.subckt other A\n.ends other\n" other.spice]
    afra_wavefront::missing_nets $path adder4_static {co0_0}
} -returnCodes error -match glob -result {*other.spice holds no subcircuit adder4_static}

# Supply-current figures. Currents are given as ngspice gives a supply
# source's, negative while the supply feeds the circuit.

# A current of pulses, each {time amplitude} drawn for 20 ps
proc pulses {list {end 60e-9}} {
    set times {0}
    set currents {0}
    foreach {time amplitude} $list {
        lappend times [expr {$time - 10e-12}] $time [expr {$time + 10e-12}]
        lappend currents 0 [expr {-$amplitude}] 0
    }
    lappend times $end
    lappend currents 0
    return [list $times $currents]
}

test peaks-first-larger "the larger of two drawn and two returned peaks is taken when it comes first" -body {
    lassign [pulses {10e-9 500e-6 20e-9 300e-6 30e-9 -200e-6 40e-9 -100e-6}] times currents
    afra_supply::peaks $times $currents 5e-9 50e-9
} -result {0.0005 0.0002}

test peaks-second-larger "the larger of two drawn and two returned peaks is taken when it comes second" -body {
    lassign [pulses {10e-9 300e-6 20e-9 500e-6 30e-9 -100e-6 40e-9 -200e-6}] times currents
    afra_supply::peaks $times $currents 5e-9 50e-9
} -result {0.0005 0.0002}

test peaks-window "a pulse outside the window is left out" -body {
    lassign [pulses {4e-9 900e-6 10e-9 500e-6 30e-9 -200e-6 51e-9 -800e-6}] times currents
    afra_supply::peaks $times $currents 5e-9 50e-9
} -result {0.0005 0.0002}

test peaks-never-returned "a supply that never takes current back gives the least current drawn, negated" -body {
    afra_supply::peaks {0 10e-9 20e-9} {-2e-6 -5e-6 -3e-6} 0 20e-9
} -result {5e-6 -2e-6}

test charge-square "100 uA drawn for half of each of 8 periods of 6 ns is 300 fC a wavefront" -body {
    set times {0}
    set currents {0}
    for {set number 1} {$number <= 9} {incr number} {
        set start [expr {$number * 6e-9}]
        lappend times $start [expr {$start + 1e-15}] [expr {$start + 3e-9}] [expr {$start + 3e-9 + 1e-15}]
        lappend currents 0 -100e-6 -100e-6 0
    }
    lappend times 60e-9
    lappend currents 0
    format %.2f [expr {[afra_supply::charge $times $currents 6e-9 54e-9 8] * 1e15}]
} -result 300.00

test charge-bad-count "a window of no wavefronts is refused" -body {
    afra_supply::charge {0 1e-9} {0 0} 0 1e-9 0
} -returnCodes error -result {'0' is not a number of wavefronts}

# The bench's window runs from DATA 2 to DATA 10; a spike just outside
# it on either side must be left out
test bench-window "the bench measures wavefronts 2 to 9 and nothing else" -body {
    set from [expr {$afra_wavefront::start + $period}]
    set to [expr {$from + 8 * $period}]
    set times [list 0 [expr {$from - 0.2e-9}] [expr {$from - 0.1e-9}] $from [expr {$from + 4 * $period}] $to \
        [expr {$to + 0.1e-9}] \
        [expr {$to + 0.2e-9}] $end]
    set currents {0 0 -1e-3 -100e-6 -50e-6 -100e-6 -1e-3 0 0}
    set waves [good_waves]
    dict set waves i(vadder) [concat {*}[lmap time $times current $currents {list $time $current}]]
    lassign [afra_wavefront::supply [write_waves $waves $vectors window.dat] $period] lines
    lrange $lines 0 2
} -result {{peak_idd_ua = 100.0} {peak_return_ua = -50.0} {charge_fc = 450.0}}

test bench-missing-current "the supply figures refuse waves without the adder's current" -body {
    set waves [good_waves]
    dict unset waves i(vadder)
    afra_wavefront::supply [write_waves $waves [lrange $vectors 0 end-1] nocurrent.dat] $period
} -returnCodes error -match glob -result {*nocurrent.dat has no column i(vadder)}

test bench-garbled-current "the supply figures refuse a garbled current" -body {
    set path [write_waves [good_waves] $vectors garbledcurrent.dat]
    set chan [open $path a]
    puts $chan "[format %.6e [expr {$end + 1e-9}]] [lrepeat [expr {[llength $vectors] - 1}] 0.0] -1.2e-3.5"
    close $chan
    afra_wavefront::supply $path $period
} -returnCodes error -match glob -result {*garbledcurrent.dat line *: -1.2e-3.5 is not a number}

test garbled-value "a current that is not a finite number is refused" -body {
    list [catch {afra_supply::peaks {0 1e-9 2e-9} {0 abc 0} 0 2e-9} message] $message \
        [catch {afra_supply::charge {0 1e-9 2e-9} {0 1e999 0} 0 2e-9 1} message] $message
} -result {1 {'abc' is not a finite number} 1 {'1e999' is not a finite number}}

test unequal-lengths "times and currents of unequal length are refused" -body {
    afra_supply::peaks {0 1e-9 2e-9} {0 0} 0 2e-9
} -returnCodes error -result {3 times but 2 current values}

# A square wave of 1 mA drawn for half of each 6 ns period, with 1 ps
# edges, on time points of irregular spacing as a simulator gives them
proc square {periods {short 0}} {
    set period 6e-9
    set edge 1e-12
    expr {srand(2027)}
    set times {0.0}
    set currents {0.0}
    for {set number 0} {$number < $periods} {incr number} {
        set start [expr {$number * $period}]
        foreach {from to level} [list $start [expr {$start + $period / 2}] -1e-3 \
            [expr {$start + $period / 2}] [expr {$start + $period}] 0.0] {
            set time [expr {$from + $edge}]
            lappend times $time
            lappend currents $level
            while {$time + 6e-12 < $to} {
                set time [expr {$time + 1e-12 + 4e-12 * rand()}]
                lappend times $time
                lappend currents $level
            }
            lappend times $to
            lappend currents $level
        }
    }
    if {$short} {
        set stop [expr {$periods * $period - $short}]
        set index [lsearch -sorted -real -bisect $times $stop]
        set value [afra_hysteresis::value_at $times $currents $stop]
        set times [concat [lrange $times 0 $index] $stop]
        set currents [concat [lrange $currents 0 $index] $value]
    }
    return [list $times $currents $period]
}

# Hand figures of a square wave from 0 to A: a line of 2A/(n pi) at
# every odd harmonic n, A/2 at DC, and a fraction 1 - 8/pi^2 x (1 +
# 1/9 + 1/25) of the energy other than DC above the sixth harmonic,
# which is 1 GHz for 6 ns
set square_fundamental [expr {2e-3 / acos(-1)}]
set square_share [expr {1 - 8 / acos(-1) ** 2 * (1 + 1 / 9.0 + 1 / 25.0)}]
set square_spectrum ""

test spectrum-square "the square wave's lines match its Fourier series within 1%" -body {
    lassign [square 10] times currents period
    set from $period
    set to [expr {9 * $period}]
    set begin [clock milliseconds]
    set samples [afra_supply::resample $times $currents $from $to $afra_supply::points]
    set square_spectrum [list $samples [afra_supply::spectrum $samples [expr {$to - $from}]]]
    set lines [afra_supply::lines [lindex $square_spectrum 1] [expr {1 / $period}]]
    puts [format "  square wave: %.1f uA at 166.7 MHz against %.1f uA, %.3f%% above 1 GHz against %.3f%%, in %d ms" \
        [expr {[dict get $lines at] * 1e6}] [expr {$square_fundamental * 1e6}] [expr {[dict get $lines share] * 100}] \
        [expr {$square_share * 100}] [expr {[clock milliseconds] - $begin}]]
    set spectrum [lindex $square_spectrum 1]
    list [expr {abs([dict get $lines at] / $square_fundamental - 1) < 0.01}] \
        [expr {abs([dict get $lines largest] / $square_fundamental - 1) < 0.01}] \
        [expr {abs([dict get $lines frequency] * $period - 1) < 0.01}] \
        [expr {abs([lindex $spectrum 1] / 0.5e-3 - 1) < 0.01}] \
        [expr {abs([lindex $spectrum [expr {2 * 24 + 1}]] / ($square_fundamental / 3) - 1) < 0.01}] \
        [expr {[lindex $spectrum [expr {2 * 16 + 1}]] < 0.01 * $square_fundamental}] \
        [expr {abs([dict get $lines share] / $square_share - 1) < 0.01}]
} -result {1 1 1 1 1 1 1}

# ngspice's fft reads the same 8192 samples from an ASCII rawfile; its
# frequency step is 1/(8191 dt), not 1/(8192 dt), so lines are compared
# bin by bin
test spectrum-ngspice "ngspice's fft without a window reads the same lines within 1%" -body {
    if {$square_spectrum eq ""} {
        error "the square wave's spectrum was not taken"
    }
    lassign $square_spectrum samples spectrum
    set dir [file join [temporaryDirectory] fft]
    file mkdir $dir
    afra_deck::spiceinit $dir
    set count [llength $samples]
    set step [expr {48e-9 / $count}]
    set chan [open [file join $dir square.raw] w]
    puts $chan "Title: resampled square wave\nDate: none\nPlotname: Transient Analysis\nFlags: real"
    puts $chan "No. Variables: 2\nNo. Points: $count\nVariables:\n\t0\ttime\ttime\n\t1\ti(vadder)\tcurrent\nValues:"
    set index 0
    foreach sample $samples {
        puts $chan " $index\t[format %.15e [expr {$index * $step}]]\n\t[format %.15e [expr {-$sample}]]"
        incr index
    }
    close $chan
    exec sh -c "cd '$dir' && ngspice -b '[file join $root tests cases supply_fft.sp]' > ngspice.log 2>&1"
    set chan [open [file join $dir spectrum.dat] r]
    set lines [lrange [split [string trim [read $chan]] \n] 1 end]
    close $chan
    if {[llength $lines] != $count / 2 + 1} {
        error "ngspice's fft gave [llength $lines] lines, not [expr {$count / 2 + 1}]"
    }
    set compared 0
    set worst 0.0
    foreach line $lines {frequency amplitude} $spectrum {
        set theirs [lindex $line 1]
        if {$amplitude < 0.01 * $square_fundamental} continue
        incr compared
        set worst [expr {max($worst, abs($theirs / $amplitude - 1))}]
    }
    puts [format "  ngspice's fft: %d lines over 1%% of the fundamental, worst difference %.4f%%" $compared \
        [expr {$worst * 100}]]
    list [expr {$compared >= 30}] [expr {$worst < 0.01}] \
        [expr {abs([lindex $lines 8 0] / [lindex $spectrum 16] - 1) < 0.01}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] fft]
} -result {1 1 1}

test resample-one-short "a current one sample short of 8 periods is refused" -body {
    lassign [square 9 [expr {48e-9 / $afra_supply::points}]] times currents period
    afra_supply::figures $times $currents $period $period
} -returnCodes error -match glob -result {the current runs from 0.0 s to 5.399414062*e-8 s and does not cover the window from 6e-9 s to 5.4e-8 s}

test resample-exact "a current that ends exactly at the window's end is taken" -body {
    lassign [square 9] times currents period
    lassign [afra_supply::figures $times $currents $period $period] lines
    lindex $lines 3
} -result {line_wavefront_dbua = 56.08}

test spectrum-short "a spectrum of one sample fewer than 8192 is refused" -body {
    afra_supply::spectrum [lrepeat 8191 0.0] 48e-9
} -returnCodes error -result {8191 samples, not 8192}

test line-off-bin "a wavefront frequency between bins is refused" -body {
    afra_supply::lines {0 1 1e8 1 2e8 1 3e8 1} 1.5e8
} -returnCodes error -result {1.5e+08 Hz falls on no bin of a spectrum in steps of 1e+08 Hz}

test largest-line-lower "the largest line is found below a smaller one" -body {
    dict get [afra_supply::lines {0 9 0.5e9 1 1e9 4 1.5e9 2 2e9 0} 0.5e9] frequency
} -result 1e9

test largest-line-higher "the largest line is found above a smaller one" -body {
    dict get [afra_supply::lines {0 9 0.5e9 1 1e9 2 1.5e9 4 2e9 0} 0.5e9] frequency
} -result 1.5e9

test share-at-corner "a line at exactly 1 GHz is not above it, and the next is" -body {
    set below [afra_supply::lines {0 9 0.5e9 1 1e9 1 1.5e9 0 2e9 0} 0.5e9]
    set above [afra_supply::lines {0 9 0.5e9 1 1e9 0 1.5e9 1 2e9 0} 0.5e9]
    list [dict get $below share] [dict get $above share]
} -result {0.0 0.5}

test share-no-energy "a current with no energy other than DC is refused" -body {
    afra_supply::lines {0 9 0.5e9 0 1e9 0} 0.5e9
} -returnCodes error -result {the current has no energy other than DC}

test decibels-zero "a line of zero has no level" -body {
    afra_supply::decibels 0.0
} -returnCodes error -result {a line of 0.0 A has no level in dB uA}

# Model header at tt, as signoff writes it for the bench's runs
proc typical_header {name parameters} {
    makeFile [join [list "* tt" \
        ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" ".param $parameters"] \n] $name
}

# ngspice on small circuits with the kit's typical models: the chain of
# afra_inv_1 for the charge, the RC step for the peak
proc hand_run {name deck parameters current} {
    global root
    set netlist [file join $root build extracted afra_inv_1.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist; make test extracts it"
    }
    set header [typical_header $name.spice $parameters]
    set dir [file join [temporaryDirectory] $name]
    puts "supply: ngspice on $name"
    return [afra_hysteresis::read_waves [afra_wavefront::simulate $dir [file join $root tests cases $deck] $header \
        $netlist 10e-9 $name] [list $current]]
}

proc chain_charge {load} {
    set waves [hand_run chain_$load supply_chain.sp "vdd=1.2 cload=$load" i(vchain)]
    set charge [afra_supply::charge [dict get $waves time] [dict get $waves i(vchain)] 10e-9 90e-9 8]
    file delete -force [file join [temporaryDirectory] chain_$load]
    return $charge
}

test charge-chain "eight stages of 100 fF draw 8 x C x VDD within 15%, and 200 fF misses that" -body {
    set hand [expr {8 * 100e-15 * 1.2}]
    set light [chain_charge 100f]
    set heavy [chain_charge 200f]
    puts [format "  chain: %.1f fC with 100 fF and %.1f fC with 200 fF against %.1f fC" [expr {$light * 1e15}] \
        [expr {$heavy * 1e15}] [expr {$hand * 1e15}]]
    list [expr {abs($light / $hand - 1) < 0.15}] [expr {abs($heavy / $hand - 1) < 0.15}] \
        [expr {abs($heavy / (2 * $hand) - 1) < 0.15}]
} -result {1 0 1}

test peak-rc "a 1 kOhm and 1 pF step draws VDD/R and takes back half of it after its fall, within 1%" -body {
    set waves [hand_run rc supply_rc.sp vdd=1.2 i(vstep)]
    lassign [afra_supply::peaks [dict get $waves time] [dict get $waves i(vstep)] 0.5e-9 20.5e-9] drawn returned
    file delete -force [file join [temporaryDirectory] rc]
    puts [format "  RC step: %.1f uA drawn and %.1f uA returned against 1200 and 600 uA" [expr {$drawn * 1e6}] \
        [expr {$returned * 1e6}]]
    list [expr {abs($drawn / 1.2e-3 - 1) < 0.01}] [expr {abs($returned / 0.6e-3 - 1) < 0.01}]
} -result {1 1}

# The early-release case is the committed deck with RST falling 0.2 ns
# after NULL is applied; its heading comments differ too
set case [file join $root tests cases wavefront_early_release.sp]

proc rst_free {path} {
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set kept {}
    set heading 1
    set inside 0
    foreach line $lines {
        if {$heading && [string match {\**} $line]} continue
        set heading 0
        if {[string match {vrst *} $line]} {
            set inside 1
            continue
        }
        if {$inside && [string match +* $line]} continue
        set inside 0
        lappend kept $line
    }
    return $kept
}

test early-case-copy "the early-release case differs from the deck only in RST" -body {
    expr {[rst_free $case] eq [rst_free [file join $root benches wavefront_static.sp]]}
} -result 1

test early-case-release "the case releases RST 0.2 ns after NULL" -body {
    set chan [open $case r]
    set text [read $chan]
    close $chan
    lassign [dict get [lindex $steps end] release] - periods
    set offset [afra_deck::format_number [expr {$afra_wavefront::start + 0.2e-9}]]
    regexp -- "\\{$offset\\+$periods\\*period\\} \\{vdd\\}" $text
} -result 1

# ngspice at tt on the extracted adder and inverter
set early ""
test early-case-fails "RST released 0.2 ns after NULL sets registers again" -body {
    set extracted [file join $root build extracted]
    set netlist [makeFile {} cells.spice]
    set chan [open $netlist w]
    foreach cell {adder4_static afra_inv_1} {
        set path [file join $extracted $cell.spice]
        if {![file exists $path]} {
            error "no extracted netlist $path; make test extracts it"
        }
        set in [open $path r]
        puts $chan [read $in]
        close $in
    }
    close $chan
    set header [typical_header header.spice vdd=$vdd]
    set dir [file join [temporaryDirectory] early]
    puts "wavefront: ngspice on the early-release case at tt in $dir"
    set waves [afra_wavefront::simulate $dir $case $header $netlist $period "early release at tt"]
    set early [afra_wavefront::evaluate $waves $ports $period $vdd]
    set errors [dict get $early errors]
    puts "  [llength $errors] errors, [join $errors {; }]"
    list [expr {[llength $errors] > 0}] [llength [lsearch -all -inline -not -glob $errors {reset: *}]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] early]
} -result {1 0}

# DATA of 15 + 0 + 1 rises through a driver pair on CI1, the 1-rail
# carries of bits 0 to 3, the 0-rail sum of bit 3 and its register, and
# its NULL falls the same way. Summing the tt Liberty's delays along
# that path, each net loaded by its fanout's pins and its extracted
# wiring and each slew handed on, and adding the time from 50% to 90%
# or 10% of the last edge, gives a second figure for the simulated
# latency. The two edges differ by about a fifth, so a band of 10% also
# tells them apart.
proc liberty_latency {edge} {
    global root
    set library [afra_lib::library [file join $root lib afra_tt_1p20V_25C.lib]]
    set wiring [net_wiring [file join $root build extracted adder4_static.spice]]
    foreach net {CI1 co1_0 co1_1 co1_2 co1_3 s0_3 S0[3]} {
        if {![dict exists $wiring $net]} {
            error "the extracted adder has no wiring on net $net"
        }
    }
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    set carry [expr {[pin_capacitance $library afra_th34w2s_1 A] + [pin_capacitance $library afra_th23s_1 C]
        + [pin_capacitance $library afra_th34w2s_1 D]}]
    set last_carry [expr {[pin_capacitance $library afra_th34w2s_1 A] + [pin_capacitance $library afra_th22n_1 A]}]
    set slew [expr {[lindex [afra_setup::pick_point] 0] * 1e-9}]
    lassign [arc $library afra_inv_1 A $other $slew [pin_capacitance $library afra_inv_1 A]] total slew
    set input [expr {[pin_capacitance $library afra_th23s_1 C] + [pin_capacitance $library afra_th34w2s_1 D]}]
    set stages [list afra_inv_1 A $input CI1]
    foreach net {co1_0 co1_1 co1_2} {
        lappend stages afra_th23s_1 C $carry $net
    }
    lappend stages afra_th23s_1 C $last_carry co1_3 afra_th34w2s_1 A [pin_capacitance $library afra_th22n_1 A] s0_3 \
        afra_th22n_1 A $afra_wavefront::load S0\[3\]
    foreach {cell pin load net} $stages {
        lassign [arc $library $cell $pin $edge $slew [expr {$load + [dict get $wiring $net]}]] delay slew
        set total [expr {$total + $delay}]
    }
    return [expr {$total + $slew * 40.0 / 60.0}]
}

test latency-against-liberty "the first wavefront's latencies lie within 10% of the Liberty's path, and outside it for the other edge" -body {
    if {$early eq ""} {
        error "the early-release case did not run"
    }
    set figures [dict create]
    foreach line [afra_wavefront::figures $early $period] {
        lassign $line name - value
        dict set figures $name [expr {$value * 1e-12}]
    }
    set rising [liberty_latency rise]
    set falling [liberty_latency fall]
    set data [dict get $figures data_ps_1]
    set null [dict get $figures null_ps_1]
    puts [format "  DATA %.0f ps against the rising path's %.0f ps, NULL %.0f ps against the falling path's %.0f ps" \
        [expr {$data * 1e12}] [expr {$rising * 1e12}] [expr {$null * 1e12}] [expr {$falling * 1e12}]]
    list [expr {abs($data / $rising - 1) < 0.1}] [expr {abs($null / $falling - 1) < 0.1}] \
        [expr {abs($data / $falling - 1) < 0.1}] [expr {abs($null / $rising - 1) < 0.1}]
} -result {1 1 0 0}

cleanupTests
