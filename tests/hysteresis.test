# Static hysteresis bench tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches hysteresis.tcl]
source [file join $root tests spec.tcl]

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_hysteresis]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

set corner ss
set vdd 1.08
set high [expr {0.9 * $vdd}]
set low [expr {0.1 * $vdd}]
set ramp $afra_hysteresis::ramp
set libraries [afra_hysteresis::libraries $root]

# A good gate's supply current, as ngspice gives it: 2 uA drawn
set steady -2e-6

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

proc limits_of {cell} {
    global libraries corner
    return [afra_hysteresis::limits $cell $libraries $corner]
}

proc limit_of {cell key} {
    return [dict get [limits_of $cell] $key]
}

proc times_of {points} {
    set times {}
    foreach {t v} $points {
        lappend times $t
    }
    return $times
}

proc steady_current {} {
    global steady
    return [list 0 $steady [expr {[afra_hysteresis::end_time] + 1e-9}] $steady]
}

# Points of a current held at a level between two times, with 1 ps edges
proc plateau {points from to level} {
    set before [value_of $points $from]
    set after [value_of $points $to]
    set result {}
    foreach {t v} $points {
        if {$t < $from} {
            lappend result $t $v
        }
    }
    lappend result $from $before [expr {$from + 1e-12}] $level [expr {$to - 1e-12}] $level $to $after
    foreach {t v} $points {
        if {$t > $to} {
            lappend result $t $v
        }
    }
    return $result
}

# Current points that hold a level over the whole quiescent window of a step
proc step_current {points step level} {
    set end [expr {[dict get $step time] + [dict get $step length]}]
    return [plateau $points [expr {$end - 2e-9}] [expr {$end + 1e-9}] $level]
}

proc judged {cell points currents} {
    global vdd
    set times [lsort -real -unique [concat [times_of $points] [times_of $currents]]]
    set values [lmap t $times {value_of $points $t}]
    set drawn [lmap t $times {value_of $currents $t}]
    return [afra_hysteresis::judge $cell [afra_hysteresis::schedule $cell] $times $values $drawn $vdd [limits_of $cell]]
}

proc judge_points {cell points {currents {}}} {
    if {![llength $currents]} {
        set currents [steady_current]
    }
    return [afra_hysteresis::figures [judged $cell $points $currents]]
}

proc figure {figures name} {
    return [dict get $figures $name]
}

# wrdata file of the three cells, each from its own Z and current points
proc wave_file {path waves {currents {}}} {
    if {![llength $currents]} {
        set currents [lrepeat 3 [steady_current]]
    }
    set times {}
    foreach points [concat $waves $currents] {
        lappend times {*}[times_of $points]
    }
    set times [lsort -real -unique $times]
    set lines [list " time              v(z_th22n)        v(z_th23s)        v(z_th34w2s)        i(vdd_th22n)        i(vdd_th23s)        i(vdd_th34w2s)"]
    foreach t $times {
        set line [format " %.10e" $t]
        foreach points [concat $waves $currents] {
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
    set names {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER}
    set saved [array get ::env]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $environment
    set code [catch {exec [info nameofexecutable] [file join $root benches hysteresis.tcl] measure 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return [list $code $output]
}

# Figures that the script printed, as a dict
proc printed {output} {
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

# Small Liberty of afra_th22n_1 for the limit cases. Each arc is a dict
# of input, edge, delay and slew in ns at the bench's slew and load; the
# other table entries are kept far from them.
proc case_liberty {path voltage arcs leakages} {
    set lines {}
    lappend lines "library (afra_case) \{"
    foreach line {
        {time_unit : "1ns";} {voltage_unit : "1V";} {leakage_power_unit : "1pW";}
        {capacitive_load_unit (1, pf);}
        {input_threshold_pct_rise : 50;} {input_threshold_pct_fall : 50;}
        {output_threshold_pct_rise : 50;} {output_threshold_pct_fall : 50;}
        {slew_lower_threshold_pct_rise : 20;} {slew_lower_threshold_pct_fall : 20;}
        {slew_upper_threshold_pct_rise : 80;} {slew_upper_threshold_pct_fall : 80;}
        {nom_temperature : 25;}
    } {
        lappend lines "  $line"
    }
    lappend lines "  nom_voltage : $voltage;"
    lappend lines "  lu_table_template (case_2x2) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 (\"0.0186, 0.0966\");" \
        "    index_2 (\"0.001, 0.0234\");" "  \}"
    lappend lines "  cell (afra_th22n_1) \{"
    foreach {value when} $leakages {
        lappend lines "    leakage_power () \{" "      value : $value;" "      when : \"$when\";" "    \}"
    }
    lappend lines "    pin (Z) \{" "      direction : output;"
    foreach input {A B} {
        set groups {}
        foreach arc $arcs {
            if {[dict get $arc input] ne $input} continue
            set edge [dict get $arc edge]
            foreach {group value} [list cell_$edge [dict get $arc delay] ${edge}_transition [dict get $arc slew]] {
                lappend groups "        $group (case_2x2) \{" "          values (\"9, 9\", \"9, $value\");" "        \}"
            }
        }
        if {[llength $groups]} {
            lappend lines "      timing () \{" "        related_pin : \"$input\";" {*}$groups "      \}"
        }
    }
    lappend lines "    \}" "  \}" "\}"
    spit $path [join $lines \n]\n
    return $path
}

proc arc {input edge delay slew} {
    return [dict create input $input edge $edge delay $delay slew $slew]
}

# The cases' slow and fast corners: the fall of A ends at 0.40 + 0.15 * 2/3
# = 0.50 ns at the slow corner, that of B at 0.39 + 0.18 * 2/3 = 0.51 ns,
# and the rises are slower still
proc slow_arcs {} {
    list [arc A rise 0.90 0.30] [arc A fall 0.40 0.15] [arc B rise 0.70 0.30] [arc B fall 0.39 0.18]
}

proc fast_arcs {} {
    list [arc A rise 0.60 0.20] [arc A fall 0.26 0.10] [arc B rise 0.50 0.20] [arc B fall 0.25 0.11]
}

proc case_libraries {order args} {
    set dir [makeDirectory cases.[incr ::cases]]
    set found [dict create]
    foreach {name voltage arcs leakages} $args {
        dict set found $name [afra_lib::library [case_liberty [file join $dir $name.lib] $voltage $arcs $leakages]]
    }
    set result [dict create]
    foreach name $order {
        dict set result $name [dict get $found $name]
    }
    return $result
}
set cases 0

# Run the bench on copies of the schematics at tt and ss at once, one
# ngspice thread each, with a fault patch applied where one is named
proc schematic_runs {name patch} {
    global root libraries
    set dir [makeDirectory schematic.$name]
    set copy [file join $dir copy]
    foreach cell $afra_hysteresis::cells {
        file mkdir [file join $copy cells $cell]
        file copy [file join $root cells $cell $cell.spice] [file join $copy cells $cell]
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i [file join $root tests faults $patch]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set; make test sets it"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set body [lrange [split [afra_hysteresis::deck $copy] \n] 1 end]
    foreach corner_name {tt ss} {
        set corner [afra_setup::corner $corner_name]
        set run [file join $dir $corner_name]
        file mkdir $run
        file copy $init [file join $run .spiceinit]
        set chan [open [file join $run .spiceinit] a]
        puts $chan "set num_threads=1"
        close $chan
        set lines [list "* hysteresis_static on the schematics at $corner_name" \
            ".lib cornerMOSlv.lib mos_[dict get $corner process]"]
        foreach cell $afra_hysteresis::cells {
            lappend lines ".include [file join $copy cells $cell $cell.spice]"
        }
        lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" {*}$body
        spit [file join $run run.sp] [join $lines \n]\n
    }
    set shell "cd '$dir/tt' && ngspice -b run.sp >run.log 2>&1 & tt=\$!;"
    append shell " cd '$dir/ss' && ngspice -b run.sp >run.log 2>&1 & ss=\$!;"
    append shell " wait \$tt; first=\$?; wait \$ss; second=\$?; test \$first -eq 0 -a \$second -eq 0"
    if {[catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c $shell} message]} {
        error "ngspice failed on the schematics of $name: $message"
    }
    set result [dict create]
    foreach corner_name {tt ss} {
        set vdd [dict get [afra_setup::corner $corner_name] vdd]
        dict set result $corner_name [afra_hysteresis::evaluate [file join $dir $corner_name] $vdd $corner_name $root]
    }
    return $result
}

# Steps of one cell in a run that fail on Z, and those over the current limit
proc failures {evaluation cell} {
    set level 0
    set current 0
    set entry [dict get $evaluation $cell]
    foreach result [dict get $entry results] {
        if {[dict get $result margin] <= 0} {
            incr level
        }
        if {abs([dict get $result current]) >= [dict get $entry limits quiescent]} {
            incr current
        }
    }
    return [list $level $current]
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
    list [regexp -line {^xth22n a_th22n b_th22n vss z_th22n vdd_th22n vss afra_th22n_1$} $deck] \
        [regexp -all -line {^idisturb_\S+ 0 x\S+\.x pwl} $deck]
} -result {1 3}

test deck-supplies "each gate has its own supply, whose current is written" -body {
    set deck [afra_hysteresis::deck $root]
    list [regexp -all -line {^vdd_(th22n|th23s|th34w2s) vdd_\1 0 \{vdd\}$} $deck] \
        [regexp -line {^xth34w2s( \S+)+ vdd_th34w2s vss afra_th34w2s_1$} $deck] \
        [regexp -line {^vdd } $deck] \
        [regexp -line {^wrdata \S+ v\(z_th22n\) v\(z_th23s\) v\(z_th34w2s\) i\(vdd_th22n\) i\(vdd_th23s\) i\(vdd_th34w2s\)$} $deck]
} -result {3 1 0 1}

test ramp-slew "the input ramps have the Liberty's pick slew from 20 to 80%" -body {
    format %.1f [expr {1e12 * 0.6 * $afra_hysteresis::ramp}]
} -result 96.6

test disturb-sense "the pull on X rises with Z's asserted state and falls with NULL" -body {
    set points [afra_hysteresis::disturb_points [afra_hysteresis::schedule afra_th22n_1]]
    lrange $points 0 5
} -result {0 -2e-06 2e-09 -2e-06 2.161e-09 2e-06}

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

test hold-full "Z under 90% of VDD after the rise limit of a full set is an error" -body {
    set step [step_of afra_th34w2s_1 full 3]
    set edge [expr {[dict get $step time] + $ramp / 2}]
    set rise [limit_of afra_th34w2s_1 rise]
    set points [dip [ideal afra_th34w2s_1] [expr {$edge + $rise - 0.5e-9}] [expr {$edge + $rise + 0.5e-9}] [expr {$high - 1e-3}]]
    figure [judge_points afra_th34w2s_1 $points] errors
} -result 1

test hold-full-rising "Z under 90% of VDD before the rise limit of a full set is no error" -body {
    set step [step_of afra_th34w2s_1 full 3]
    set edge [expr {[dict get $step time] + $ramp / 2}]
    set points [dip [ideal afra_th34w2s_1] [expr {$edge + 0.2e-9}] [expr {$edge + [limit_of afra_th34w2s_1 rise] - 1e-12}] 0.5]
    figure [judge_points afra_th34w2s_1 $points] errors
} -result 0

test settle-just-inside "Z through 10% of VDD 1 ps inside the gate's own settling limit passes" -body {
    set step [step_of afra_th22n_1 null 1]
    set edge [expr {[dict get $step time] + $ramp / 2}]
    set limit [limit_of afra_th22n_1 fall]
    set figures [judge_points afra_th22n_1 [fall_at [ideal afra_th22n_1] $step [expr {$edge + $limit - 1e-12}]]]
    list [figure $figures errors] [expr {abs([figure $figures settling] - ($limit - 1e-12)) < 0.01e-12}]
} -result {0 1}

test settle-just-past "Z through 10% of VDD 1 ps after the gate's own settling limit is an error" -body {
    set step [step_of afra_th22n_1 null 1]
    set edge [expr {[dict get $step time] + $ramp / 2}]
    set limit [limit_of afra_th22n_1 fall]
    set figures [judge_points afra_th22n_1 [fall_at [ideal afra_th22n_1] $step [expr {$edge + $limit + 1e-12}]]]
    list [figure $figures errors] [expr {abs([figure $figures settling] - ($limit + 1e-12)) < 0.01e-12}]
} -result {1 1}

test settle-own-limit "an 800 ps fall passes afra_th23s_1 and is an error in the faster afra_th22n_1" -body {
    set results {}
    foreach cell {afra_th23s_1 afra_th22n_1} {
        set step [step_of $cell null 0]
        set edge [expr {[dict get $step time] + $ramp / 2}]
        lappend results [figure [judge_points $cell [fall_at [ideal $cell] $step [expr {$edge + 800e-12}]]] errors]
    }
    set results
} -result {0 1}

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

# Supply current against its limit

test quiescent-steady "a gate drawing only the pull makes no error and reports it" -body {
    set figures [judge_points afra_th23s_1 [ideal afra_th23s_1]]
    list [figure $figures errors] [format %.1f [expr {1e9 * [figure $figures quiescent]}]]
} -result {0 2000.0}

test quiescent-just-under "a step drawing 1 nA under the limit passes" -body {
    set limit [limit_of afra_th23s_1 quiescent]
    set step [step_of afra_th23s_1 partial 2]
    set currents [step_current [steady_current] $step [expr {-($limit - 1e-9)}]]
    set figures [judge_points afra_th23s_1 [ideal afra_th23s_1] $currents]
    list [figure $figures errors] [format %.3f [expr {1e9 * ($limit - [figure $figures quiescent])}]]
} -result {0 1.000}

test quiescent-just-over "a step drawing 1 nA over the limit is an error, though Z is correct" -body {
    set limit [limit_of afra_th23s_1 quiescent]
    set step [step_of afra_th23s_1 partial 2]
    set currents [step_current [steady_current] $step [expr {-($limit + 1e-9)}]]
    set results [judged afra_th23s_1 [ideal afra_th23s_1] $currents]
    set failed [lmap result $results {expr {[dict get $result pass] ? [continue] : [dict get $result about]}}]
    list [figure [afra_hysteresis::figures $results] errors] [expr {$failed eq [list [dict get $step about]]}] \
        [format %.3f [expr {1e9 * ([figure [afra_hysteresis::figures $results] quiescent] - $limit)}]]
} -result {1 1 1.000}

test quiescent-returned "a current returned into the supply over the limit is an error too" -body {
    set limit [limit_of afra_th23s_1 quiescent]
    set step [step_of afra_th23s_1 rest 1]
    set currents [step_current [steady_current] $step [expr {$limit + 1e-9}]]
    figure [judge_points afra_th23s_1 [ideal afra_th23s_1] $currents] errors
} -result 1

test quiescent-window "only the last nanosecond before the next edge counts" -body {
    set step [step_of afra_th34w2s_1 partial 5]
    set end [expr {[dict get $step time] + [dict get $step length]}]
    set results {}
    foreach ending {1.0e-9 0.9e-9} {
        set currents [plateau [steady_current] [expr {$end - 3e-9}] [expr {$end - $ending}] -50e-6]
        lappend results [figure [judge_points afra_th34w2s_1 [ideal afra_th34w2s_1] $currents] errors]
    }
    set results
} -result {0 1}

test worst-quiescent "the largest current is reported whichever step draws it" -body {
    set first [step_of afra_th22n_1 full 0]
    set second [step_of afra_th22n_1 below 1]
    set results {}
    foreach {one other} {-2050e-9 -2080e-9 -2080e-9 -2050e-9} {
        set currents [step_current [steady_current] $first $one]
        set currents [step_current $currents $second $other]
        lappend results [format %.1f [expr {1e9 * [figure [judge_points afra_th22n_1 [ideal afra_th22n_1] $currents] quiescent]}]]
    }
    set results
} -result {2080.0 2080.0}

test quiescent-gates-apart "each gate reports its own current, whichever draws more" -body {
    set results {}
    foreach {one other} {-2030e-9 -2060e-9 -2060e-9 -2030e-9} {
        set dir [makeDirectory apart[incr ::apart]]
        set currents [list [step_current [steady_current] [step_of afra_th22n_1 partial 0] $one] \
            [step_current [steady_current] [step_of afra_th23s_1 partial 0] $other] [steady_current]]
        wave_file [file join $dir hysteresis_static.dat] \
            [list [ideal afra_th22n_1] [ideal afra_th23s_1] [ideal afra_th34w2s_1]] $currents
        lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner]] code output
        set values [printed $output]
        lappend results $code [dict get $values quiescent_na_afra_th22n_1] [dict get $values quiescent_na_afra_th23s_1] \
            [dict get $values quiescent_na_afra_th34w2s_1]
    }
    set results
} -result {0 2030.0 2060.0 2000.0 0 2060.0 2030.0 2000.0}
set apart 0

# Limits from the Liberty

test limit-hand "the limits of a case Liberty match their closed-form values" -body {
    set found [case_libraries {tt ss} tt 1.2 [fast_arcs] {100 !A&B} ss 1.08 [slow_arcs] {500 !A&B 1080 A&!B}]
    set limits [afra_hysteresis::limits afra_th22n_1 $found ss]

    # fall: 1.5 * (0.39 + 0.18 * 40/60) ns; rise: 1.5 * (0.90 + 0.30 * 40/60) ns;
    # current: 1.05 * (2 uA + 1080 pW / 1.08 V)
    list [format %.2f [expr {1e12 * [dict get $limits fall]}]] [format %.2f [expr {1e12 * [dict get $limits rise]}]] \
        [format %.3f [expr {1e9 * [dict get $limits quiescent]}]]
} -result {765.00 1650.00 2101.050}

test limit-slower-corner "the slower corner sets the settling limit, in either order and under either name" -body {
    set results {}
    foreach order {{tt ss} {ss tt}} {
        foreach {fast slow} {tt ss ss tt} {
            set found [case_libraries $order $fast 1.2 [fast_arcs] {100 !A&B} $slow 1.08 [slow_arcs] {100 !A&B}]
            lappend results [format %.2f [expr {1e12 * [dict get [afra_hysteresis::limits afra_th22n_1 $found tt] fall]}]]
        }
    }
    set results
} -result {765.00 765.00 765.00 765.00}

test limit-slower-input "the slower input sets the settling limit, whichever it is" -body {
    set swapped [list [arc B rise 0.90 0.30] [arc B fall 0.40 0.15] [arc A rise 0.70 0.30] [arc A fall 0.39 0.18]]
    set results {}
    foreach arcs [list [slow_arcs] $swapped] {
        set found [case_libraries {ss} ss 1.08 $arcs {100 !A&B}]
        lappend results [format %.2f [expr {1e12 * [dict get [afra_hysteresis::limits afra_th22n_1 $found ss] fall]}]]
    }
    set results
} -result {765.00 765.00}

test limit-leakage-order "the highest leakage state sets the current limit, in either order" -body {
    set results {}
    foreach states {{500 !A&B 1080 A&!B} {1080 A&!B 500 !A&B}} {
        set found [case_libraries {ss} ss 1.08 [slow_arcs] $states]
        lappend results [format %.3f [expr {1e9 * [dict get [afra_hysteresis::limits afra_th22n_1 $found ss] quiescent]}]]
    }
    set results
} -result {2101.050 2101.050}

test limit-corner-own-leakage "each corner's current limit takes that corner's leakage" -body {
    set found [case_libraries {tt ss} tt 1.2 [fast_arcs] {1200 !A&B} ss 1.08 [slow_arcs] {2160 A&!B}]
    lmap name {tt ss} {format %.3f [expr {1e9 * [dict get [afra_hysteresis::limits afra_th22n_1 $found $name] quiescent]}]}
} -result {2101.050 2102.100}

test limit-missing-arc "a gate without a falling arc from one input stops the run" -body {
    set found [case_libraries {ss} ss 1.08 [lrange [slow_arcs] 0 2] {100 !A&B}]
    afra_hysteresis::limits afra_th22n_1 $found ss
} -returnCodes error -match glob -result {*ss.lib: cell afra_th22n_1 has no cell_fall and fall_transition from B to Z}

test limit-off-index "a table without the bench's slew on its index stops the run" -body {
    set dir [makeDirectory offindex]
    set path [case_liberty [file join $dir ss.lib] 1.08 [slow_arcs] {100 !A&B}]
    spit $path [string map {{"0.0186, 0.0966"} {"0.0186, 0.1"}} [slurp $path]]
    afra_hysteresis::limits afra_th22n_1 [dict create ss [afra_lib::library $path]] ss
} -returnCodes error -match glob -result {*input slew index (0.0186, 0.1) has no point at 96.6 ps}

test limit-no-leakage "a gate without leakage states stops the run" -body {
    set found [case_libraries {ss} ss 1.08 [slow_arcs] {}]
    afra_hysteresis::limits afra_th22n_1 $found ss
} -returnCodes error -match glob -result {*ss.lib: cell afra_th22n_1 has no leakage_power states}

test limit-no-cell "a Liberty without the gate stops the run" -body {
    set found [case_libraries {ss} ss 1.08 [slow_arcs] {100 !A&B}]
    afra_hysteresis::limits afra_th23s_1 $found ss
} -returnCodes error -match glob -result {*ss.lib holds no cell afra_th23s_1}

test limit-unknown-corner "a corner without a Liberty stops the run" -body {
    afra_hysteresis::limits afra_th22n_1 $libraries ff
} -returnCodes error -result {no Liberty for corner ff; the specification has tt, ss}

test limit-garbled "a garbled Liberty stops the run" -body {
    set dir [makeDirectory garbled]
    set path [case_liberty [file join $dir ss.lib] 1.08 [slow_arcs] {100 !A&B}]
    spit $path [string map {{nom_voltage : 1.08;} {nom_voltage 1.08;}} [slurp $path]]
    afra_lib::library $path
} -returnCodes error -match glob -result {*ss.lib line *: nom_voltage is followed by '1.08', not ':' or '('}

test limits-in-spec "the spec rows hold each gate to the limits that the bench derives" -body {
    set results {}
    foreach cell $afra_hysteresis::cells {
        set settle [expr {1e12 * [dict get [afra_hysteresis::limits $cell $libraries tt] fall]}]
        set current [expr {1e9 * min([dict get [afra_hysteresis::limits $cell $libraries tt] quiescent],
            [dict get [afra_hysteresis::limits $cell $libraries ss] quiescent])}]
        foreach {row limit} [list settling_$cell $settle quiescent_$cell $current] {
            set max [spec_row $row max]
            lappend results [expr {$max <= $limit && $limit - $max < 0.1}]
        }
    }
    set results
} -result {1 1 1 1 1 1}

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

test quiescent-hand "a 540 kOhm load and a 0.5 ns pulse of 1 uA give their closed-form currents" -body {
    set dir [makeDirectory load]
    set steps [afra_hysteresis::schedule afra_th22n_1]
    set first [lindex $steps 0]
    set end [expr {[dict get $first time] + [dict get $first length]}]
    set from [expr {$end - 0.8e-9}]
    set to [expr {$end - 0.3e-9}]
    set stop [expr {[afra_hysteresis::end_time] + 1e-9}]
    spit [file join $dir load.sp] [join [list \
        "* supply of one gate under a resistive load and a current pulse" \
        "vdd_th22n vdd_th22n 0 $vdd" \
        "rload vdd_th22n 0 540k" \
        "ipulse vdd_th22n 0 pwl(0 0 $from 0 [expr {$from + 1e-12}] 1u [expr {$to - 1e-12}] 1u $to 0)" \
        ".control" \
        "tran 50p $stop 0 50p" \
        "meas tran charge integ i(vdd_th22n) from=[expr {$end - 1e-9}] to=$end" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata load.dat i(vdd_th22n)" \
        ".endc" \
        ".end"] \n]\n
    set log [exec sh -c "cd $dir && ngspice -b load.sp 2>&1"]
    if {![regexp -line {^charge\s*=\s*(\S+)} $log -> charge]} {
        error "ngspice gave no measure: $log"
    }
    set waves [afra_hysteresis::read_waves [file join $dir load.dat] {i(vdd_th22n)}]
    set times [dict get $waves time]
    set results [afra_hysteresis::judge afra_th22n_1 $steps $times [lmap time $times {value_of [ideal afra_th22n_1] $time}] \
        [dict get $waves i(vdd_th22n)] $vdd [limits_of afra_th22n_1]]
    set pulsed [dict get [lindex $results 0] current]
    set plain [dict get [lindex $results 1] current]

    # 1.08 V / 540 kOhm = 2 uA, and the pulse adds 1 uA * (0.5 ns - 1 ps) / 1 ns;
    # ngspice's avg measure runs past the window's end, so its integ is used
    list [expr {abs($plain - 2e-6) < 1e-9}] [expr {abs($pulsed - 2.499e-6) < 1e-9}] \
        [expr {abs($pulsed + $charge / 1e-9) < 1e-9}]
} -result {1 1 1}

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

test read-current "an output without a gate's supply current fails" -body {
    set path [makeFile " time v(z_th22n) i(vdd_th22n)\n 0 0 -2e-6\n 1e-9 0 -2e-6\n" nocurrent.dat]
    afra_hysteresis::read_waves $path {v(z_th22n) i(vdd_th22n) i(vdd_th23s)}
} -returnCodes error -match glob -result {*nocurrent.dat has no column i(vdd_th23s)}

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
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner]] code output
    list $code [lindex [split $output \n] 0] [llength [regexp -all -inline -line {^\w+ = -?[0-9.]+$} $output]] \
        [file exists [file join $dir hysteresis_static.steps]]
} -result {0 {errors = 0} 20 1}

test script-limits "the script prints each gate's limits at its corner" -body {
    set dir [makeDirectory printed]
    ideal_file [file join $dir hysteresis_static.dat]
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner]] code output
    set values [printed $output]
    lmap cell $afra_hysteresis::cells {
        expr {[dict get $values settle_limit_ps_$cell] == [format %.1f [expr {1e12 * [limit_of $cell fall]}]]
            && [dict get $values quiescent_limit_na_$cell] == [format %.1f [expr {1e9 * [limit_of $cell quiescent]}]]}
    }
} -result {1 1 1}

test script-error-counted "one dip in one cell is one error, listed in the step report" -body {
    set dir [makeDirectory dipped]
    set step [step_of afra_th34w2s_1 partial 7]
    set points [dip [ideal afra_th34w2s_1] [expr {[dict get $step time] + 1e-9}] [expr {[dict get $step time] + 2e-9}] 0.3]
    wave_file [file join $dir hysteresis_static.dat] [list [ideal afra_th22n_1] [ideal afra_th23s_1] $points]
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner]] code output
    set report [split [slurp [file join $dir hysteresis_static.steps]] \n]
    list $code [lindex [split $output \n] 0] [regexp {^FAIL afra_th34w2s_1 .* partial .*} [lindex $report 0]] \
        [regexp {^pass} [lindex $report 1]]
} -result {0 {errors = 1} 1 1}

test script-current-counted "one step over the current limit is one error, listed with its current" -body {
    set dir [makeDirectory drawn]
    set step [step_of afra_th22n_1 rest 0]
    set currents [list [step_current [steady_current] $step -33e-6] [steady_current] [steady_current]]
    wave_file [file join $dir hysteresis_static.dat] [list [ideal afra_th22n_1] [ideal afra_th23s_1] [ideal afra_th34w2s_1]] $currents
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner]] code output
    set report [split [slurp [file join $dir hysteresis_static.steps]] \n]
    list $code [lindex [split $output \n] 0] [dict get [printed $output] quiescent_na_afra_th22n_1] \
        [regexp {^FAIL afra_th22n_1 .* rest .* 33000\.0 nA } [lindex $report 0]]
} -result {0 {errors = 1} 33000.0 1}

test script-missing-current "an output without a gate's supply current exits non-zero" -body {
    set dir [makeDirectory nocurrent]
    ideal_file [file join $dir hysteresis_static.dat]
    set path [file join $dir hysteresis_static.dat]
    set lines {}
    foreach line [split [string trimright [slurp $path] \n] \n] {
        lappend lines [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] "  "]
    }
    spit $path [join $lines \n]\n
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner]] code output
    list $code [string match "hysteresis: *hysteresis_static.dat has no column i(vdd_th34w2s)" $output]
} -result {1 1}

test script-no-output "a run folder without output exits non-zero" -body {
    set dir [makeDirectory nooutput]
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner]] code output
    list $code [string match "hysteresis: no simulation output *" $output]
} -result {1 1}

test script-no-vdd "the script refuses to run without the corner's VDD" -body {
    lassign [run_script [list SIGNOFF_DIR [temporaryDirectory] SIGNOFF_CORNER $corner]] code output
    list $code $output
} -result {1 {hysteresis: SIGNOFF_VDD is not set; signoff runs this after the deck}}

test script-bad-vdd "a VDD that is not a voltage is refused" -body {
    lassign [run_script [list SIGNOFF_DIR [temporaryDirectory] SIGNOFF_VDD 1.2V SIGNOFF_CORNER $corner]] code output
    list $code $output
} -result {1 {hysteresis: SIGNOFF_VDD is 1.2V, not a supply voltage}}

test script-no-corner "the script refuses to run without the corner's name" -body {
    lassign [run_script [list SIGNOFF_DIR [temporaryDirectory] SIGNOFF_VDD $vdd]] code output
    list $code $output
} -result {1 {hysteresis: SIGNOFF_CORNER is not set; signoff runs this after the deck}}

test script-unknown-corner "a corner that the specification lacks is refused" -body {
    set dir [makeDirectory unknown]
    ideal_file [file join $dir hysteresis_static.dat]
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd SIGNOFF_CORNER nokit]] code output
    list $code $output
} -result {1 {hysteresis: no Liberty for corner nokit; the specification has tt, ss}}

test script-other-vdd "a run at another voltage than its corner's Liberty is refused" -body {
    set dir [makeDirectory othervdd]
    ideal_file [file join $dir hysteresis_static.dat]
    lassign [run_script [list SIGNOFF_DIR $dir SIGNOFF_VDD 1.2 SIGNOFF_CORNER ss]] code output
    list $code $output
} -result {1 {hysteresis: the run is at 1.2 V but the Liberty of corner ss at 1.08 V, so its leakage sets no limit}}

# Faults of the random draw, planted in copies of the schematics

test schematics-good "the unfaulted schematics make no error at tt and ss" -body {
    set runs [schematic_runs good ""]
    set results {}
    dict for {name evaluation} $runs {
        dict for {cell entry} $evaluation {
            lappend results [dict get $entry figures errors]
        }
    }
    set results
} -result {0 0 0 0 0 0}

test fault-reset-tied-on "a reset PMOS tied on fails the current check of afra_th23s_1 while its Z stays correct" -body {
    set runs [schematic_runs reset reset_pmos_tied_on.patch]
    set results {}
    dict for {name evaluation} $runs {
        lassign [failures $evaluation afra_th23s_1] level current
        set drawn [dict get $evaluation afra_th23s_1 figures quiescent]
        puts "  $name: afra_th23s_1 draws up to [format %.1f [expr {1e6 * $drawn}]] uA in [expr {$current}] steps"
        lappend results $name $level [expr {$current > 0}] [expr {$drawn > 10 * [dict get $evaluation afra_th23s_1 limits quiescent]}] \
            [dict get $evaluation afra_th22n_1 figures errors] [dict get $evaluation afra_th34w2s_1 figures errors]
    }
    set results
} -result {tt 0 1 1 0 0 ss 0 1 1 0 0}

test fault-hold1-tied-on "a hold1 device tied on fails the settling check of afra_th22n_1" -body {
    set runs [schematic_runs hold1 hold1_tied_on.patch]
    set results {}
    dict for {name evaluation} $runs {
        set entry [dict get $evaluation afra_th22n_1]
        set failed [lsort -unique [lmap result [dict get $entry results] {
            expr {[dict get $result pass] ? [continue] : [dict get $result kind]}
        }]]
        puts "  $name: afra_th22n_1 settles in [format %.1f [expr {1e12 * [dict get $entry figures settling]}]] ps against [format %.1f [expr {1e12 * [dict get $entry limits fall]}]] ps"
        lappend results $name $failed [expr {[dict get $entry figures settling] > [dict get $entry limits fall]}] \
            [lindex [failures $evaluation afra_th22n_1] 1]
    }
    set results
} -result {tt null 1 0 ss null 1 0}

cleanupTests
file delete -force $scratch
