# Keeper sizing bench tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches keeper.tcl]

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_keeper]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

proc spit {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc slurp {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# Ratio of a made-up reset fight against a 1 uA keeper NMOS
proc reset_ratio {stack} {
    lindex [afra_keeper::currents reset [expr {$stack - 1e-6}] -1e-6] 2
}

# Ratio of a made-up set fight against a 1 uA keeper PMOS
proc set_ratio {path} {
    lindex [afra_keeper::currents set [expr {1e-6 - $path}] 1e-6] 2
}

proc row {path ratio} {
    dict create cell afra_th23ss_1 source schematic corner tt_1p20V_25C path $path kind set \
        path_current [expr {$ratio * 1e-6}] keeper_current 1e-6 ratio $ratio
}

# Output of a good TH23 run at ss 1.08 V 125 C, as ngspice echoes it
set good_log {Circuit: * keeper: afra_th23ss_1 schematic at ss_1p08V_125C

No. of Data Rows : 1
afra value reset 2.98674E-05
afra value reset_keeper -4.66976E-06
afra value set_ab -4.74110E-05
afra value set_ac -4.74110E-05
afra value set_bc -4.74110E-05
afra value set_keeper 1.32330E-06
Note: Simulation executed from .control section
}
set th23_names [afra_keeper::value_names afra_th23ss_1]

# Stand-in ngspice that prints what a test asks for
proc fake_ngspice {dir mode} {
    set bin [file join $dir bin]
    spit [file join $bin ngspice] [string map [list @MODE@ $mode] {#!/bin/sh
case "@MODE@" in
    garbled) echo "afra value reset 2.9867.4E-05" ;;
    silent) echo "no values here" ;;
    error) echo "fatal error in ngspice"; exit 1 ;;
esac
}]
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

# Run the bench as a command; its exit code and output
proc keeper_run {path arguments} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    set code [catch {exec [info nameofexecutable] [file join $::root benches keeper.tcl] {*}$arguments 2>@1} output]
    set ::env(PATH) $saved
    set exit [expr {$code ? [lindex $::errorCode 2] : 0}]
    puts "  keeper.tcl [join $arguments { }]: exit $exit"
    return [list $exit $output]
}

# Input sets
test keeper-sets-th23 "TH23 has a set path for every pair" -body {
    afra_keeper::minimal_sets {A B C} {1 1 1} 2
} -result {{A B} {A C} {B C}}

test keeper-sets-th34w2 "TH34w2 with A weighted 2 has three pairs with A and the set BCD" -body {
    afra_keeper::minimal_sets {A B C D} {2 1 1 1} 3
} -result {{A B} {A C} {A D} {B C D}}

test keeper-cases-th34w2 "each path has its fight, and each kind its keeper alone with A high" -body {
    lmap case [afra_keeper::cases afra_th34w2ss_1] {
        list [dict get $case name] [dict get $case high] [dict get $case z]
    }
} -result {{reset {} 1} {reset_keeper A 1} {set_ab {A B} 0} {set_ac {A C} 0} {set_ad {A D} 0} {set_bcd {B C D} 0} {set_keeper A 0}}

# Rule of 3
test keeper-reset-under "a reset stack of 2.999 times the keeper fails" -body {
    set ratio [reset_ratio 2.999e-6]
    list [format %.4f $ratio] [afra_keeper::passes $ratio]
} -result {2.9990 0}

test keeper-reset-over "a reset stack of 3.001 times the keeper passes" -body {
    set ratio [reset_ratio 3.001e-6]
    list [format %.4f $ratio] [afra_keeper::passes $ratio]
} -result {3.0010 1}

test keeper-set-under "a set path of 2.999 times the keeper fails" -body {
    set ratio [set_ratio 2.999e-6]
    list [format %.4f $ratio] [afra_keeper::passes $ratio]
} -result {2.9990 0}

test keeper-set-over "a set path of 3.001 times the keeper passes" -body {
    set ratio [set_ratio 3.001e-6]
    list [format %.4f $ratio] [afra_keeper::passes $ratio]
} -result {3.0010 1}

test keeper-least-first "the least ratio is found first of two" -body {
    dict get [afra_keeper::least [list [row "set AB" 2.5] [row "set BC" 4.0]]] path
} -result {set AB}

test keeper-least-second "the least ratio is found second of two" -body {
    dict get [afra_keeper::least [list [row "set AB" 4.0] [row "set BC" 2.5]]] path
} -result {set BC}

test keeper-least-none "no rows to judge is an error" -body {
    afra_keeper::least {}
} -returnCodes error -result {no paths to judge}

# Currents from a run's values
test keeper-good-log "a good run gives the probe's ratios and directions" -body {
    set rows [afra_keeper::evaluate afra_th23ss_1 schematic ss_1p08V_125C [afra_deck::parse_values $good_log $th23_names]]
    set least [afra_keeper::least $rows]
    list [llength $rows] [dict get $least path] [format %.2f [dict get $least ratio]] \
        [afra_keeper::directions [dict get $least kind]]
} -result {4 reset 7.40 {stack into X, keeper NMOS out of X}}

test keeper-keeper-wrong-sign "a keeper NMOS that feeds X in the reset case is an error" -body {
    afra_keeper::currents reset 3e-5 4.7e-6
} -returnCodes error -match glob -result {the keeper NMOS current out of X is -4.7 uA, wrongly signed}

test keeper-path-wrong-sign "a set path that feeds X is an error" -body {
    afra_keeper::currents set 2e-6 1.3e-6
} -returnCodes error -match glob -result {the set path current out of X is -0.7 uA, wrongly signed}

test keeper-not-finite "a current of nan is an error, never a ratio" -body {
    set values [afra_deck::parse_values [string map {2.98674E-05 nan} $good_log] $th23_names]
    afra_keeper::evaluate afra_th23ss_1 schematic ss_1p08V_125C $values
} -returnCodes error -match glob -result {reset: the X source's current with the fight is 'nan', not a finite number}

# Missing and garbled output
test keeper-missing-log "a run that left no output is an error" -body {
    afra_deck::read_values [file join [temporaryDirectory] nothing deck.log] $th23_names
} -returnCodes error -match glob -result {no ngspice output *nothing/deck.log}

test keeper-missing-value "an output that stops before the last value is an error" -body {
    afra_deck::parse_values [join [lrange [split $good_log \n] 0 end-3] \n] $th23_names
} -returnCodes error -result {ngspice output: ngspice gave no value for set_keeper}

test keeper-empty-value "a value that ngspice could not evaluate is an error" -body {
    afra_deck::parse_values [string map {1.32330E-06 {}} $good_log] $th23_names
} -returnCodes error -result {ngspice output: no number for set_keeper (read '')}

test keeper-garbled-value "a garbled value is an error" -body {
    afra_deck::parse_values [string map {-4.66976E-06 -4.669.76E-06} $good_log] $th23_names
} -returnCodes error -result {ngspice output: no number for reset_keeper (read '-4.669.76E-06')}

test keeper-twice "a value given twice is an error" -body {
    afra_deck::parse_values "$good_log\nafra value set_ab 1e-6\n" $th23_names
} -returnCodes error -result {ngspice output: set_ab is given twice}

# Command line
test keeper-usage "a command line without cells gets the usage" -body {
    lassign [keeper_run $::env(PATH) [list run [file join [temporaryDirectory] usage] schematic]] code output
    list $code [string match "usage: tclsh benches/keeper.tcl run*" $output]
} -result {2 1}

test keeper-unknown-cell "a cell that is not semi-static gets the usage" -body {
    lassign [keeper_run $::env(PATH) [list run [file join [temporaryDirectory] unknown] schematic afra_th23s_1]] code output
    list $code [string match "*afra_th23s_1 is not one of the bench*s semi-static gates*usage:*" $output]
} -result {2 1}

test keeper-bad-corner "a corner name out of form gets the usage" -body {
    lassign [keeper_run $::env(PATH) [list run -corner tt_25C [file join [temporaryDirectory] corner] schematic afra_th23ss_1]] code output
    list $code [string match "*corner tt_25C is not of the form*usage:*" $output]
} -result {2 1}

test keeper-missing-netlist "a netlist that is not there stops the run" -body {
    set missing [file join [temporaryDirectory] absent afra_th23ss_1.spice]
    lassign [keeper_run $::env(PATH) [list run [file join [temporaryDirectory] absent_out] $missing afra_th23ss_1]] code output
    list $code [string match "*no netlist *absent/afra_th23ss_1.spice for afra_th23ss_1*" $output]
} -result {1 1}

test keeper-no-net-x "a netlist without the net x is refused" -body {
    set path [file join [makeDirectory renamed] afra_th23ss_1.spice]
    spit $path [string map {" X " " state "} [slurp [file join $root cells afra_th23ss_1 afra_th23ss_1.spice]]]
    afra_keeper::check_netlist afra_th23ss_1 $path
} -returnCodes error -match glob -result {*renamed/afra_th23ss_1.spice: afra_th23ss_1 has no net x, which the bench holds at VDD/2}

test keeper-schematic-ports "the schematic's ports come back in their order" -body {
    afra_keeper::check_netlist afra_th34w2ss_1 [file join $root cells afra_th34w2ss_1 afra_th34w2ss_1.spice]
} -result {A B C D Z VDD VSS}

test keeper-no-ngspice "a path without ngspice stops the run" -body {
    set empty [makeDirectory nobin]
    lassign [keeper_run $empty [list run [file join [temporaryDirectory] nobin_out] schematic afra_th23ss_1]] code output
    list $code [string match "*ngspice is not on the path*" $output]
} -result {1 1}

# Stand-in ngspice runs
foreach {mode about message} {
    silent "prints no values" "*ngspice gave no value for reset*"
    garbled "prints a garbled value" "*no number for reset*"
    error "exits with an error" "*ngspice stopped with an error*"
} {
    test keeper-fake-$mode "an ngspice run that $about leaves the corner without a result" -body {
        set dir [makeDirectory fake_$mode]
        set bin [fake_ngspice $dir $mode]
        lassign [keeper_run "$bin:$::env(PATH)" [list run -corner tt_1p20V_25C [file join $dir out] schematic afra_th23ss_1]] code output
        list $code [string match $message $output] [string match "*tt_1p20V_25C*no result*" $output] \
            [string match "*least ratio*" $output]
    } -result {1 1 1 0}
}

# Real runs
test keeper-schematic-ss "the TH23 schematic at ss 1.08 V 125 C gives a reset ratio of 7.40" -body {
    set code [afra_keeper::run [makeDirectory schematic] schematic afra_th23ss_1 ss_1p08V_125C]
    set least [afra_keeper::least [dict get $afra_keeper::rows afra_th23ss_1 ss_1p08V_125C]]
    list $code [dict get $least path] [expr {abs([dict get $least ratio] / 7.40 - 1) < 0.01}]
} -result {0 reset 1}

test keeper-other-kit "a caller's PDK naming another kit does not reach ngspice" -setup {
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) nokit
} -body {
    set code [afra_keeper::run [makeDirectory other_kit] schematic afra_th23ss_1 tt_1p20V_25C]
    list $code [llength [dict get $afra_keeper::rows afra_th23ss_1 tt_1p20V_25C]]
} -cleanup {
    if {$saved eq ""} {unset ::env(PDK)} else {set ::env(PDK) $saved}
} -result {0 4}

test keeper-strong-keeper "a TH23 keeper widened to 0.5/0.13 um fails at tt 25 C" -body {
    set path [file join [makeDirectory strong] afra_th23ss_1.spice]
    spit $path [string map {w=0.15u\ l=2.0u w=0.50u\ l=0.13u} [slurp [file join $root cells afra_th23ss_1 afra_th23ss_1.spice]]]
    set code [afra_keeper::run [makeDirectory strong_out] $path afra_th23ss_1 tt_1p20V_25C]
    set rows [dict get $afra_keeper::rows afra_th23ss_1 tt_1p20V_25C]
    list $code [llength $rows] [expr {[dict get [afra_keeper::least $rows] ratio] < 1}]
} -result {1 4 1}

cleanupTests
