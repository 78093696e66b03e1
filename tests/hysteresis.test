# Static hysteresis bench tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches hysteresis.tcl]

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_hysteresis]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

set vdd 1.08
set high [expr {0.9 * $vdd}]
set low [expr {0.1 * $vdd}]
set settle $afra_hysteresis::settle
set ramp $afra_hysteresis::ramp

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

# The index-th step of a kind in a cell's schedule
proc step_of {cell kind index} {
    set found {}
    foreach step [afra_hysteresis::schedule $cell] {
        if {[dict get $step kind] eq $kind} {
            lappend found $step
        }
    }
    return [lindex $found $index]
}

# Ideal Z of a cell as PWL points: each change 200 ps after the input
# ramp's mid-point, over 20 ps
proc ideal {cell} {
    global vdd ramp
    set points [list 0 0]
    set z 0
    foreach step [afra_hysteresis::schedule $cell] {
        if {[dict get $step z] == $z} continue
        set start [expr {[dict get $step time] + $ramp / 2 + 200e-12}]
        lappend points $start [expr {$z * $vdd}]
        set z [dict get $step z]
        lappend points [expr {$start + 20e-12}] [expr {$z * $vdd}]
    }
    lappend points [expr {[afra_hysteresis::end_time] + 1e-9}] [expr {$z * $vdd}]
    return $points
}

proc value_of {points time} {
    set times {}
    set values {}
    foreach {t v} $points {
        lappend times $t
        lappend values $v
    }
    return [afra_hysteresis::value_at $times $values $time]
}

# Points with the wave replaced between two times by a V through level
proc dip {points from to level} {
    set before [value_of $points $from]
    set after [value_of $points $to]
    set result {}
    foreach {t v} $points {
        if {$t < $from} {
            lappend result $t $v
        }
    }
    lappend result $from $before [expr {($from + $to) / 2}] $level $to $after
    foreach {t v} $points {
        if {$t > $to} {
            lappend result $t $v
        }
    }
    return $result
}

# Points held at VDD between two times
proc hold_high {points from to} {
    global vdd
    set result {}
    foreach {t v} $points {
        if {$t < $from} {
            lappend result $t $v
        }
    }
    lappend result $from $vdd $to $vdd
    foreach {t v} $points {
        if {$t > $to} {
            lappend result $t $v
        }
    }
    return $result
}

# Points of a null step whose Z falls through 10% of VDD at a time
proc fall_at {points step crossing} {
    global vdd low
    set begin [dict get $step time]
    set end [expr {$begin + [dict get $step length]}]
    set result {}
    foreach {t v} $points {
        if {$t < $begin} {
            lappend result $t $v
        }
    }
    set slope [expr {$vdd / 1e-12}]
    set top [expr {$crossing - ($vdd - $low) / $slope}]
    set bottom [expr {$crossing + $low / $slope}]
    lappend result $begin $vdd $top $vdd $bottom 0
    foreach {t v} $points {
        if {$t >= $end} {
            lappend result $t $v
        }
    }
    return $result
}

proc judge_points {cell points} {
    global vdd
    set times {}
    set values {}
    foreach {t v} $points {
        lappend times $t
        lappend values $v
    }
    return [afra_hysteresis::figures [afra_hysteresis::judge $cell [afra_hysteresis::schedule $cell] $times $values $vdd]]
}

proc figure {figures name} {
    return [dict get $figures $name]
}

# wrdata file of the three cells, each from its own points
proc wave_file {path waves} {
    set times {}
    foreach points $waves {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set lines [list " time              v(z_th22n)        v(z_th23s)        v(z_th34w2s)"]
    foreach t $times {
        set line [format " %.10e" $t]
        foreach points $waves {
            append line [format "  %.10e" [value_of $points $t]]
        }
        lappend lines $line
    }
    spit $path [join $lines \n]\n
}

proc ideal_file {path} {
    wave_file $path [list [ideal afra_th22n_1] [ideal afra_th23s_1] [ideal afra_th34w2s_1]]
}

# Run the bench script as signoff runs it, and return its exit code and output
proc run_script {environment} {
    global root
    set saved [array get ::env]
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        unset -nocomplain ::env($name)
    }
    array set ::env $environment
    set code [catch {exec [info nameofexecutable] [file join $root benches hysteresis.tcl] measure 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return [list $code $output]
}

# Sets and schedule

test minimal-sets "minimal asserting sets of each gate" -body {
    list [afra_hysteresis::minimal_sets afra_th22n_1] \
        [afra_hysteresis::minimal_sets afra_th23s_1] \
        [afra_hysteresis::minimal_sets afra_th34w2s_1]
} -result {{{A B}} {{A B} {A C} {B C}} {{A B} {A C} {A D} {B C D}}}

test below-sets "sets below the threshold, A alone included for TH34w2" -body {
    list [afra_hysteresis::below_sets afra_th23s_1] [afra_hysteresis::below_sets afra_th34w2s_1]
} -result {{A B C} {A B C D {B C} {B D} {C D}}}

test orders "every release order of a three-input set" -body {
    afra_hysteresis::orders {B C D}
} -result {{B C D} {B D C} {C B D} {C D B} {D B C} {D C B}}

test schedule-count "steps of every cell" -body {
    set counts {}
    foreach cell $afra_hysteresis::cells {
        set kinds {}
        foreach step [afra_hysteresis::schedule $cell] {
            dict incr kinds [dict get $step kind]
        }
        lappend counts $cell $kinds
    }
    set counts
} -result {afra_th22n_1 {full 2 partial 2 null 2 below 2 rest 2} afra_th23s_1 {full 6 partial 6 null 6 below 3 rest 3} afra_th34w2s_1 {full 12 partial 18 null 12 below 7 rest 7}}

test schedule-inverter "the inverter has no hysteresis to test" -body {
    afra_hysteresis::schedule afra_inv_1
} -returnCodes error -result {cell afra_inv_1 is not a threshold gate}

test deck-reset "RST of afra_th22n_1 is tied low and X is pulled in each cell" -body {
    set deck [afra_hysteresis::deck $root]
    list [regexp -line {^xth22n a_th22n b_th22n vss z_th22n vdd vss afra_th22n_1$} $deck] \
        [regexp -all -line {^idisturb_\S+ 0 x\S+\.x pwl} $deck]
} -result {1 3}

test disturb-sense "the pull on X rises with Z's asserted state and falls with NULL" -body {
    set points [afra_hysteresis::disturb_points [afra_hysteresis::schedule afra_th22n_1]]
    lrange $points 0 5
} -result {0 -2e-06 2e-09 -2e-06 2.1e-09 2e-06}

# Levels and settling against their limits

test ideal "an ideal gate makes no error" -body {
    figure [judge_points afra_th23s_1 [ideal afra_th23s_1]] errors
} -result 0

test hold-just-inside "a dip 1 mV above 90% of VDD while partly set passes" -body {
    set step [step_of afra_th23s_1 partial 0]
    set points [dip [ideal afra_th23s_1] [expr {[dict get $step time] + 1e-9}] [expr {[dict get $step time] + 3e-9}] [expr {$high + 1e-3}]]
    set figures [judge_points afra_th23s_1 $points]
    list [figure $figures errors] [format %.4f [figure $figures hold]]
} -result {0 0.0010}

test hold-just-past "a dip 1 mV under 90% of VDD while partly set is an error" -body {
    set step [step_of afra_th23s_1 partial 0]
    set points [dip [ideal afra_th23s_1] [expr {[dict get $step time] + 1e-9}] [expr {[dict get $step time] + 3e-9}] [expr {$high - 1e-3}]]
    set figures [judge_points afra_th23s_1 $points]
    list [figure $figures errors] [format %.4f [figure $figures hold]]
} -result {1 -0.0010}

test hold-full "Z under 90% of VDD after the settling time of a full set is an error" -body {
    set step [step_of afra_th34w2s_1 full 3]
    set edge [expr {[dict get $step time] + $ramp / 2}]
    set points [dip [ideal afra_th34w2s_1] [expr {$edge + $settle - 0.5e-9}] [expr {$edge + $settle + 0.5e-9}] [expr {$high - 1e-3}]]
    figure [judge_points afra_th34w2s_1 $points] errors
} -result 1

test hold-full-rising "Z under 90% of VDD before the settling time of a full set is no error" -body {
    set step [step_of afra_th34w2s_1 full 3]
    set edge [expr {[dict get $step time] + $ramp / 2}]
    set points [dip [ideal afra_th34w2s_1] [expr {$edge + 0.5e-9}] [expr {$edge + $settle - 1e-12}] 0.5]
    figure [judge_points afra_th34w2s_1 $points] errors
} -result 0

test settle-just-inside "Z through 10% of VDD 1 ps inside the settling time passes" -body {
    set step [step_of afra_th22n_1 null 1]
    set edge [expr {[dict get $step time] + $ramp / 2}]
    set figures [judge_points afra_th22n_1 [fall_at [ideal afra_th22n_1] $step [expr {$edge + $settle - 1e-12}]]]
    list [figure $figures errors] [format %.1f [expr {1e12 * [figure $figures settling]}]]
} -result {0 1999.0}

test settle-just-past "Z through 10% of VDD 1 ps after the settling time is an error" -body {
    set step [step_of afra_th22n_1 null 1]
    set edge [expr {[dict get $step time] + $ramp / 2}]
    set figures [judge_points afra_th22n_1 [fall_at [ideal afra_th22n_1] $step [expr {$edge + $settle + 1e-12}]]]
    list [figure $figures errors] [format %.1f [expr {1e12 * [figure $figures settling]}]]
} -result {1 2001.0}

test settle-never "Z that never falls after the last input is an error, with no settling time" -body {
    set step [step_of afra_th22n_1 null 0]
    set begin [dict get $step time]
    set points [hold_high [ideal afra_th22n_1] $begin [expr {$begin + [dict get $step length] + 1e-9}]]
    set figures [judge_points afra_th22n_1 $points]
    list [figure $figures errors] [figure $figures settling]
} -result {1 Inf}

test settle-rises-again "Z back above 10% of VDD before the next set is an error" -body {
    set step [step_of afra_th22n_1 null 0]
    set end [expr {[dict get $step time] + [dict get $step length]}]
    set points [dip [ideal afra_th22n_1] [expr {$end - 1e-9}] [expr {$end - 0.2e-9}] [expr {$low + 1e-3}]]
    figure [judge_points afra_th22n_1 $points] errors
} -result 1

test below-just-inside "Z 1 mV under 10% of VDD under a set below the threshold passes" -body {
    set step [step_of afra_th34w2s_1 below 0]
    set begin [dict get $step time]
    set points [dip [ideal afra_th34w2s_1] [expr {$begin + 1e-9}] [expr {$begin + 2e-9}] [expr {$low - 1e-3}]]
    set figures [judge_points afra_th34w2s_1 $points]
    list [figure $figures errors] [format %.4f [figure $figures low]]
} -result {0 0.0010}

test below-just-past "Z 1 mV over 10% of VDD under a set below the threshold is an error" -body {
    set step [step_of afra_th34w2s_1 below 0]
    set begin [dict get $step time]
    set points [dip [ideal afra_th34w2s_1] [expr {$begin + 1e-9}] [expr {$begin + 2e-9}] [expr {$low + 1e-3}]]
    set figures [judge_points afra_th34w2s_1 $points]
    list [figure $figures errors] [format %.4f [figure $figures low]]
} -result {1 -0.0010}

# Worst of unequal margins, in both orders

test worst-hold "the least hold margin is reported whichever step holds it" -body {
    set first [step_of afra_th23s_1 partial 0]
    set second [step_of afra_th23s_1 partial 4]
    set results {}
    foreach {one other} {0.05 0.08 0.08 0.05} {
        set points [ideal afra_th23s_1]
        set points [dip $points [expr {[dict get $first time] + 1e-9}] [expr {[dict get $first time] + 2e-9}] [expr {$high + $one}]]
        set points [dip $points [expr {[dict get $second time] + 1e-9}] [expr {[dict get $second time] + 2e-9}] [expr {$high + $other}]]
        lappend results [format %.3f [figure [judge_points afra_th23s_1 $points] hold]]
    }
    set results
} -result {0.050 0.050}

test worst-low "the least low margin is reported whichever step holds it" -body {
    set first [step_of afra_th34w2s_1 below 1]
    set second [step_of afra_th34w2s_1 rest 5]
    set results {}
    foreach {one other} {0.02 0.07 0.07 0.02} {
        set points [ideal afra_th34w2s_1]
        set points [dip $points [expr {[dict get $first time] + 1e-9}] [expr {[dict get $first time] + 2e-9}] [expr {$low - $one}]]
        set points [dip $points [expr {[dict get $second time] + 1e-9}] [expr {[dict get $second time] + 2e-9}] [expr {$low - $other}]]
        lappend results [format %.3f [figure [judge_points afra_th34w2s_1 $points] low]]
    }
    set results
} -result {0.020 0.020}

test worst-settling "the longest settling time is reported whichever step holds it" -body {
    set first [step_of afra_th23s_1 null 1]
    set second [step_of afra_th23s_1 null 4]
    set results {}
    foreach {one other} {300e-12 900e-12 900e-12 300e-12} {
        set points [ideal afra_th23s_1]
        set points [fall_at $points $first [expr {[dict get $first time] + $ramp / 2 + $one}]]
        set points [fall_at $points $second [expr {[dict get $second time] + $ramp / 2 + $other}]]
        lappend results [format %.1f [expr {1e12 * [figure [judge_points afra_th23s_1 $points] settling]}]]
    }
    set results
} -result {900.0 900.0}

# Hand calculation and a second simulation

test settling-hand "an RC fall from the ramp's mid-point settles in tau ln 10" -body {
    set step [step_of afra_th22n_1 null 0]
    set edge [expr {[dict get $step time] + $ramp / 2}]
    set tau 300e-12
    set points {}
    foreach {t v} [ideal afra_th22n_1] {
        if {$t < $edge} {
            lappend points $t $v
        }
    }
    for {set k 0} {$k <= 500} {incr k} {
        lappend points [expr {$edge + $k * 10e-12}] [expr {$vdd * exp(-$k * 10e-12 / $tau)}]
    }
    foreach {t v} [ideal afra_th22n_1] {
        if {$t > $edge + 5e-9} {
            lappend points $t $v
        }
    }
    set expected [expr {$tau * log(10)}]
    set measured [figure [judge_points afra_th22n_1 $points] settling]
    expr {abs($measured - $expected) < 1e-12}
} -result 1

test settling-ngspice "the settling time agrees with ngspice's own measure of an RC fall" -body {
    set dir [makeDirectory rc]
    set step [step_of afra_th22n_1 null 0]
    set begin [dict get $step time]
    set edge [expr {$begin + $ramp / 2}]
    set end [expr {$begin + [dict get $step length]}]
    spit [file join $dir rc.sp] [join [list \
        "* RC fall behind a ramp" \
        "vin in 0 pwl(0 $vdd $begin $vdd [expr {$begin + $ramp}] 0)" \
        "r1 in z 10k" \
        "c1 z 0 25f" \
        ".control" \
        "tran 1p $end" \
        "meas tran settled when v(z)=$low fall=last" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata rc.dat v(z)" \
        ".endc" \
        ".end"] \n]\n
    set log [exec sh -c "cd $dir && ngspice -b rc.sp 2>&1"]
    if {![regexp -line {^settled\s*=\s*(\S+)} $log -> crossing]} {
        error "ngspice gave no measure: $log"
    }
    set waves [afra_hysteresis::read_waves [file join $dir rc.dat] {v(z)}]
    set measured [afra_hysteresis::fall_time [dict get $waves time] [dict get $waves v(z)] $edge $end $low]
    list [expr {abs($measured - ($crossing - $edge)) < 0.5e-12}] [expr {$measured > 500e-12}]
} -result {1 1}

# Simulator output

test read-missing "a run with no output file fails" -body {
    afra_hysteresis::read_waves [file join [temporaryDirectory] nothing.dat] {v(z_th22n)}
} -returnCodes error -match glob -result {no simulation output *nothing.dat}

test read-empty "an empty output file fails" -body {
    set path [makeFile "" empty.dat]
    afra_hysteresis::read_waves $path {v(z_th22n)}
} -returnCodes error -match glob -result {*empty.dat is empty}

test read-header "an output without its header fails" -body {
    set path [makeFile " 0.0 0.0 0.0 0.0\n 1e-9 0.0 0.0 0.0\n" noheader.dat]
    afra_hysteresis::read_waves $path {v(z_th22n)}
} -returnCodes error -match glob -result {*noheader.dat: the first line is not a header starting with time}

test read-column "an output without a cell's column fails" -body {
    set path [makeFile " time v(z_th22n)\n 0 0\n 1e-9 0\n" onecolumn.dat]
    afra_hysteresis::read_waves $path {v(z_th22n) v(z_th23s)}
} -returnCodes error -match glob -result {*onecolumn.dat has no column v(z_th23s)}

test read-infinite "an infinite value in the output fails" -body {
    set path [makeFile " time v(z_th22n)\n 0 0\n 1e-9 -inf\n" infinite.dat]
    afra_hysteresis::read_waves $path {v(z_th22n)}
} -returnCodes error -match glob -result {*infinite.dat line 3: -inf is not a number}

test read-garbled "a non-number in the output fails" -body {
    set path [makeFile " time v(z_th22n)\n 0 0\n 1e-9 nan\n" garbled.dat]
    afra_hysteresis::read_waves $path {v(z_th22n)}
} -returnCodes error -match glob -result {*garbled.dat line 3: nan is not a number}

test read-short-line "a cut line in the output fails" -body {
    set path [makeFile " time v(z_th22n) v(z_th23s)\n 0 0 0\n 1e-9 0\n" cut.dat]
    afra_hysteresis::read_waves $path {v(z_th22n)}
} -returnCodes error -match glob -result {*cut.dat line 3: 2 fields, not 3}

test read-backwards "time that goes back fails" -body {
    set path [makeFile " time v(z_th22n)\n 0 0\n 2e-9 0\n 1e-9 0\n" back.dat]
    afra_hysteresis::read_waves $path {v(z_th22n)}
} -returnCodes error -match glob -result {*back.dat line 4: time goes back to 1e-9}

test read-short-run "an output that ends before the schedule fails rather than passing" -body {
    set points {}
    foreach {t v} [ideal afra_th23s_1] {
        if {$t < 50e-9} {
            lappend points $t $v
        }
    }
    judge_points afra_th23s_1 $points
} -returnCodes error -match glob -result {no point at * s: the output runs from 0 to *}

# The script as signoff runs it

test script-ideal "ideal waves of the three cells give no error and every figure" -body {
    set dir [makeDirectory ideal]
    ideal_file [file join $dir hysteresis_static.dat]
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd]] code output
    list $code [lindex [split $output \n] 0] [llength [regexp -all -inline -line {^\w+ = -?[0-9.]+$} $output]] \
        [file exists [file join $dir hysteresis_static.steps]]
} -result {0 {errors = 0} 14 1}

test script-error-counted "one dip in one cell is one error, listed in the step report" -body {
    set dir [makeDirectory dipped]
    set step [step_of afra_th34w2s_1 partial 7]
    set points [dip [ideal afra_th34w2s_1] [expr {[dict get $step time] + 1e-9}] [expr {[dict get $step time] + 2e-9}] 0.3]
    wave_file [file join $dir hysteresis_static.dat] [list [ideal afra_th22n_1] [ideal afra_th23s_1] $points]
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd]] code output
    set report [split [slurp [file join $dir hysteresis_static.steps]] \n]
    list $code [lindex [split $output \n] 0] [regexp {^FAIL afra_th34w2s_1 .* partial .*} [lindex $report 0]] \
        [regexp {^pass} [lindex $report 1]]
} -result {0 {errors = 1} 1 1}

test script-no-output "a run folder without output exits non-zero" -body {
    set dir [makeDirectory nooutput]
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd]] code output
    list $code [string match "hysteresis: no simulation output *" $output]
} -result {1 1}

test script-no-vdd "the script refuses to run without the corner's VDD" -body {
    lassign [run_script [list SIGNOFF_DIR [temporaryDirectory]]] code output
    list $code $output
} -result {1 {hysteresis: SIGNOFF_VDD is not set; signoff runs this after the deck}}

test script-bad-vdd "a VDD that is not a voltage is refused" -body {
    lassign [run_script [list SIGNOFF_DIR [temporaryDirectory] SIGNOFF_VDD 1.2V]] code output
    list $code $output
} -result {1 {hysteresis: SIGNOFF_VDD is 1.2V, not a supply voltage}}

cleanupTests
file delete -force $scratch
