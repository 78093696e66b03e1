# Static hysteresis bench

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir .. char setup.tcl]
source [file join $bench_dir .. char model.tcl]
source [file join $bench_dir .. char deck.tcl]
source [file join $bench_dir .. char liberty_reader.tcl]

namespace eval afra_hysteresis {
    variable cells {afra_th22n_1 afra_th23s_1 afra_th34w2s_1}

    # straight input ramps whose 20 to 80% slew is the Liberty's pick slew
    variable ramp [expr {[lindex [afra_setup::pick_point] 0] * 1e-9 / 0.6}]

    # Each partial set is held for 10 ns against a 2 uA pull on node X.
    # A driven X moves a few mV, while a floating X of under 30 fF
    # crosses VDD/2 within the step.
    variable hold 10e-9
    variable disturb 2e-6

    # full sets and NULL after a full set
    variable short 5e-9

    # Settling limits stand at 1.5 times the slower corner's settling
    # figure, read from the gate's own arcs in the committed Liberty.
    variable settle_factor 1.5

    # The supply current is averaged over the last 1 ns of each step,
    # because trapezoidal integration rings by about 0.3 uA from one
    # time point to the next on a current that is steady on average.
    variable window 1e-9
    variable quiescent_margin 0.05

    variable start 2e-9
    variable load 23.4e-15
    variable step 50e-12
    variable data hysteresis_static.dat
    variable report_name hysteresis_static.steps
}

# Short name of a cell for nets and figures
proc afra_hysteresis::tag {cell} {
    if {![regexp {^afra_(.+)_[0-9]+$} $cell -> tag]} {
        error "cell name $cell is not of the form afra_NAME_DRIVE"
    }
    return $tag
}

# Input subsets, smallest first, as lists in pin order
proc afra_hysteresis::subsets {pins} {
    set result {}
    foreach vector [afra_model::vectors $pins] {
        set set {}
        dict for {pin level} $vector {
            if {$level} {
                lappend set $pin
            }
        }
        if {[llength $set]} {
            lappend result $set
        }
    }
    return [lsort -command compare_sets $result]
}

proc afra_hysteresis::compare_sets {one other} {
    set size [expr {[llength $one] - [llength $other]}]
    if {$size} {
        return $size
    }
    return [string compare $one $other]
}

proc afra_hysteresis::weight {cell set} {
    set sum 0
    foreach pin [afra_model::get $cell inputs] weight [afra_model::get $cell weights] {
        if {$pin in $set} {
            incr sum $weight
        }
    }
    return $sum
}

# Sets that reach the threshold but fall short without any one member
proc afra_hysteresis::minimal_sets {cell} {
    set threshold [afra_model::get $cell threshold]
    set result {}
    foreach set [subsets [afra_model::get $cell inputs]] {
        if {[weight $cell $set] < $threshold} continue
        set minimal 1
        foreach pin $set {
            if {[weight $cell [lsearch -all -inline -exact -not $set $pin]] >= $threshold} {
                set minimal 0
            }
        }
        if {$minimal} {
            lappend result $set
        }
    }
    return $result
}

proc afra_hysteresis::below_sets {cell} {
    set threshold [afra_model::get $cell threshold]
    return [lmap set [subsets [afra_model::get $cell inputs]] {
        expr {[weight $cell $set] < $threshold ? $set : [continue]}
    }]
}

proc afra_hysteresis::orders {set} {
    if {[llength $set] <= 1} {
        return [list $set]
    }
    set result {}
    foreach pin $set {
        foreach rest [orders [lsearch -all -inline -exact -not $set $pin]] {
            lappend result [concat [list $pin] $rest]
        }
    }
    return $result
}

# Steps of one cell: dicts of time, duration, high inputs, the state
# that Z must take and the check on Z over the step
#
#   full     a minimal set from NULL; Z high from the settling time on
#   partial  inputs of a full set released one by one; Z stays high
#   null     the last input released; Z low from the settling time on
#   below    a set under the threshold from Z low; Z stays low
#   rest     NULL again after such a set; Z stays low
proc afra_hysteresis::schedule {cell} {
    variable start; variable hold; variable short
    if {[afra_model::get $cell kind] ne "threshold"} {
        error "cell $cell is not a threshold gate"
    }
    set steps {}
    set time $start
    foreach set [minimal_sets $cell] {
        foreach order [orders $set] {
            lappend steps [dict create kind full time $time length $short high $set z 1 \
                about "[join $set {}] set"]
            set time [expr {$time + $short}]
            set high $set
            foreach pin [lrange $order 0 end-1] {
                set high [lsearch -all -inline -exact -not $high $pin]
                lappend steps [dict create kind partial time $time length $hold high $high z 1 \
                    about "[join $high {}] left of [join $set {}] set"]
                set time [expr {$time + $hold}]
            }
            lappend steps [dict create kind null time $time length $short high {} z 0 \
                about "[lindex $order end] last of [join $set {}] released in order [join $order {}]"]
            set time [expr {$time + $short}]
        }
    }
    foreach set [below_sets $cell] {
        lappend steps [dict create kind below time $time length $hold high $set z 0 \
            about "[join $set {}] below the threshold"]
        set time [expr {$time + $hold}]
        lappend steps [dict create kind rest time $time length $short high {} z 0 \
            about "NULL after [join $set {}]"]
        set time [expr {$time + $short}]
    }
    return $steps
}

proc afra_hysteresis::end_time {} {
    variable cells
    set end 0
    foreach cell $cells {
        set last [lindex [schedule $cell] end]
        set end [expr {max($end, [dict get $last time] + [dict get $last length])}]
    }
    return $end
}

# PWL points of one input over the schedule
proc afra_hysteresis::input_points {steps pin} {
    variable ramp
    set points [list 0 0]
    set level 0
    foreach step $steps {
        set next [expr {$pin in [dict get $step high]}]
        if {$next != $level} {
            set time [dict get $step time]
            lappend points [afra_deck::format_number $time] [expr {$level ? "{vdd}" : 0}]
            lappend points [afra_deck::format_number [expr {$time + $ramp}]] [expr {$next ? "{vdd}" : 0}]
            set level $next
        }
    }
    return $points
}

# PWL points of the pull on X, away from the level that Z asks of it
proc afra_hysteresis::disturb_points {steps} {
    variable ramp; variable disturb
    set current(0) [afra_deck::format_number [expr {-$disturb}]]
    set current(1) [afra_deck::format_number $disturb]
    set points [list 0 $current(0)]
    set z 0
    foreach step $steps {
        set next [dict get $step z]
        if {$next != $z} {
            set time [dict get $step time]
            lappend points [afra_deck::format_number $time] $current($z)
            lappend points [afra_deck::format_number [expr {$time + $ramp}]] $current($next)
            set z $next
        }
    }
    return $points
}

# Port order of a cell from its schematic
proc afra_hysteresis::ports {cell root} {
    set path [file join $root cells $cell $cell.spice]
    if {![file exists $path]} {
        error "no schematic $path"
    }
    return [afra_deck::subckt_ports $cell $path]
}

proc afra_hysteresis::wrap {head points} {
    set lines {}
    set line "$head pwl("
    foreach {time value} $points {
        if {[string length $line] > 90} {
            lappend lines $line
            set line "+"
        }
        append line " $time $value"
    }
    lappend lines "$line )"
    return $lines
}

proc afra_hysteresis::deck {root} {
    variable cells; variable load; variable step; variable data
    set lines {}
    lappend lines "* hysteresis_static: static threshold gates under every minimal set, release order and set below the threshold"
    lappend lines "* Written by benches/hysteresis.tcl (make benches); change the generator, not this file."
    lappend lines ""
    lappend lines "vss vss 0 0"
    set vectors {}
    set currents {}
    foreach cell $cells {
        set tag [tag $cell]
        set steps [schedule $cell]
        set reset [afra_model::get $cell reset]
        lappend lines "" "* $cell, on its own supply"
        lappend lines "vdd_$tag vdd_$tag 0 {vdd}"
        set nodes {}
        foreach port [ports $cell $root] {
            if {$port eq "VDD"} {
                lappend nodes vdd_$tag
            } elseif {$port eq "VSS"} {
                lappend nodes vss
            } elseif {$port eq $reset} {
                lappend nodes vss
            } elseif {$port in [afra_model::pins $cell] || $port eq "Z"} {
                lappend nodes [string tolower $port]_$tag
            } else {
                error "port $port of $cell is neither an input, Z nor a supply"
            }
        }
        foreach pin [afra_model::get $cell inputs] {
            set node [string tolower $pin]_$tag
            lappend lines {*}[wrap "v$node $node 0" [input_points $steps $pin]]
        }
        lappend lines "x$tag [join $nodes { }] $cell"
        lappend lines "cz_$tag z_$tag 0 [afra_deck::format_number $load]"
        lappend lines {*}[wrap "idisturb_$tag 0 x$tag.x" [disturb_points $steps]]
        lappend vectors "v(z_$tag)"
        lappend currents "i(vdd_$tag)"
    }
    lappend lines "" ".control"
    lappend lines "tran [afra_deck::format_number $step] [afra_deck::format_number [expr {[end_time] + 1e-9}]] 0 [afra_deck::format_number $step]"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata $data [join [concat $vectors $currents] { }]"
    lappend lines ".endc"
    lappend lines "" ".end"
    return [join $lines \n]\n
}

# Waveforms written by wrdata: a dict of time and each vector's values
proc afra_hysteresis::read_waves {path vectors} {
    if {![file exists $path]} {
        error "no simulation output $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set lines [split [string trim $text] \n]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} {
        error "$path is empty"
    }
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "time"} {
        error "$path: the first line is not a header starting with time"
    }
    set columns {}
    foreach vector $vectors {
        set column [lsearch -exact $header $vector]
        if {$column < 0} {
            error "$path has no column $vector"
        }
        lappend columns $vector $column
    }
    set waves [dict create time {}]
    foreach vector $vectors {
        dict set waves $vector {}
    }
    set count [llength $header]
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $count} {
            error "$path line $number: [llength $line] fields, not $count"
        }
        foreach field $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path line $number: $field is not a number"
            }
        }
        set time [lindex $line 0]
        if {$time < $previous} {
            error "$path line $number: time goes back to $time"
        }
        set previous $time
        dict lappend waves time $time
        foreach {vector column} $columns {
            dict lappend waves $vector [lindex $line $column]
        }
    }
    if {[llength [dict get $waves time]] < 2} {
        error "$path holds fewer than two points"
    }
    return $waves
}

# Value at a time, between the points either side of it
proc afra_hysteresis::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || ($index == [llength $times] - 1 && $time > [lindex $times end])} {
        error "no point at [afra_deck::format_number $time] s: the output runs from [afra_deck::format_number [lindex $times 0]] to [afra_deck::format_number [lindex $times end]] s"
    }
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    if {$time == $t0 || $index == [llength $times] - 1} {
        return $v0
    }
    set t1 [lindex $times $index+1]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Least and greatest value over a window, its ends included
proc afra_hysteresis::extremes {times values from to} {
    set low [value_at $times $values $from]
    set high $low
    set value [value_at $times $values $to]
    set low [expr {min($low, $value)}]
    set high [expr {max($high, $value)}]
    set first [lsearch -sorted -real -bisect $times $from]
    for {set index [expr {$first + 1}]} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] >= $to} break
        set value [lindex $values $index]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [list $low $high]
}

# Time from a reference to the last downward crossing of a level
# before a window's end; empty where the wave ends above the level
proc afra_hysteresis::fall_time {times values from to level} {
    if {[value_at $times $values $to] >= $level} {
        return ""
    }
    set crossing $from
    set first [lsearch -sorted -real -bisect $times $from]
    set t0 $from
    set v0 [value_at $times $values $from]
    for {set index [expr {$first + 1}]} {$index <= [llength $times]} {incr index} {
        if {$index == [llength $times] || [lindex $times $index] >= $to} {
            set t1 $to
            set v1 [value_at $times $values $to]
        } else {
            set t1 [lindex $times $index]
            set v1 [lindex $values $index]
        }
        if {$v0 >= $level && $v1 < $level} {
            set crossing [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $v1)}]
        }
        if {$t1 >= $to} break
        set t0 $t1
        set v0 $v1
    }
    return [expr {$crossing - $from}]
}

# Mean of a wave over a window, by the trapezoid rule
proc afra_hysteresis::mean {times values from to} {
    if {$to <= $from} {
        error "an empty window from [afra_deck::format_number $from] to [afra_deck::format_number $to] s"
    }
    set t0 $from
    set v0 [value_at $times $values $from]
    set area 0.0
    set first [lsearch -sorted -real -bisect $times $from]
    for {set index [expr {$first + 1}]} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $to} break
        set v1 [lindex $values $index]
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [value_at $times $values $to]
    set area [expr {$area + ($to - $t0) * ($v0 + $v1) / 2}]
    return [expr {$area / ($to - $from)}]
}

# Liberty of every corner of the specification, by corner name
proc afra_hysteresis::libraries {root} {
    set libraries [dict create]
    foreach corner [afra_setup::corners [file join $root signoff afra.limits.toml]] {
        dict set libraries [dict get $corner name] [afra_lib::library [file join $root [dict get $corner lib]]]
    }
    return $libraries
}

proc afra_hysteresis::output_pin {cell library} {
    set path [dict get $library path]
    if {![dict exists $library cells $cell]} {
        error "$path holds no cell $cell"
    }
    foreach pin [afra_lib::children [dict get $library cells $cell] pin] {
        if {[lindex [dict get $pin arguments] 0] eq "Z"} {
            return $pin
        }
    }
    error "$path: cell $cell has no pin Z"
}

# Settling figure of each edge of Z at one corner, in s: the slowest
# input's delay at the bench's slew and load, plus the time that its
# output slew takes from the delay threshold to 90% (rise) or 10% (fall)
proc afra_hysteresis::settling_figures {cell library} {
    variable ramp; variable load
    set path [dict get $library path]
    set output [output_pin $cell $library]
    set thresholds [dict get $library thresholds]
    set swing [expr {[dict get $thresholds upper] - [dict get $thresholds lower]}]
    set slew [expr {$ramp * $swing / 100.0}]
    set unit [dict get $library units time]
    set figures [dict create]
    foreach edge {rise fall} level {90 10} {
        set distance [expr {abs($level - [dict get $thresholds delay]) / $swing}]
        set slowest -Inf
        foreach input [afra_model::get $cell inputs] {
            set found 0
            foreach timing [afra_lib::children $output timing] {
                if {[afra_lib::attribute $timing related_pin] ne $input} continue
                set delay [afra_lib::item $timing group cell_$edge]
                set transition [afra_lib::item $timing group ${edge}_transition]
                if {$delay eq "" || $transition eq ""} continue
                set context "$cell timing of Z from $input"
                set time [expr {$unit * ([afra_lib::table_value $library $delay $context $slew $load]
                    + $distance * [afra_lib::table_value $library $transition $context $slew $load])}]
                set slowest [expr {max($slowest, $time)}]
                set found 1
            }
            if {!$found} {
                error "$path: cell $cell has no cell_$edge and ${edge}_transition from $input to Z"
            }
        }
        dict set figures $edge $slowest
    }
    return $figures
}

# Settling limits of a gate for Z's rise and fall, from the slower
# corner, in s
proc afra_hysteresis::settling_limits {cell libraries} {
    variable settle_factor
    set limits [dict create rise -Inf fall -Inf]
    dict for {corner library} $libraries {
        dict for {edge figure} [settling_figures $cell $library] {
            dict set limits $edge [expr {max([dict get $limits $edge], $settle_factor * $figure)}]
        }
    }
    return $limits
}

# Highest leakage of a gate at one corner, as a current at the Liberty's
# voltage, in A
proc afra_hysteresis::leakage_current {cell library} {
    set peak [lindex [afra_lib::leakage_peak [afra_lib::leakage_states $library $cell]] 0]
    return [expr {$peak / [dict get $library voltage]}]
}

# Limit on the mean supply current at the end of a step, in A: the pull
# on X, which a node held high draws through the supply, and the highest
# leakage, with a margin
proc afra_hysteresis::quiescent_limit {cell library} {
    variable disturb; variable quiescent_margin
    return [expr {(1 + $quiescent_margin) * ($disturb + [leakage_current $cell $library])}]
}

# Limits of a gate at one corner: a dict of rise, fall and quiescent
proc afra_hysteresis::limits {cell libraries corner} {
    if {![dict exists $libraries $corner]} {
        error "no Liberty for corner $corner; the specification has [join [dict keys $libraries] {, }]"
    }
    set limits [settling_limits $cell $libraries]
    dict set limits quiescent [quiescent_limit $cell [dict get $libraries $corner]]
    return $limits
}

# Judge every step of a cell; a list of dicts of kind, about, margin,
# the settling time of null steps, the mean current at its end, and pass
proc afra_hysteresis::judge {cell steps times values currents vdd limits} {
    variable ramp; variable window
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set results {}
    foreach step $steps {
        set begin [dict get $step time]
        set end [expr {$begin + [dict get $step length]}]
        set edge [expr {$begin + $ramp / 2}]
        set result [dict create cell $cell kind [dict get $step kind] about [dict get $step about] time $begin]
        switch -- [dict get $step kind] {
            full {
                lassign [extremes $times $values [expr {$edge + [dict get $limits rise]}] $end] least
                dict set result margin [expr {$least - $high}]
            }
            partial {
                lassign [extremes $times $values $begin $end] least
                dict set result margin [expr {$least - $high}]
            }
            null {
                lassign [extremes $times $values [expr {$edge + [dict get $limits fall]}] $end] least greatest
                dict set result margin [expr {$low - $greatest}]
                dict set result settling [fall_time $times $values $edge $end $low]
            }
            below - rest {
                lassign [extremes $times $values $begin $end] least greatest
                dict set result margin [expr {$low - $greatest}]
            }
        }

        # ngspice gives a source's current into its positive node, so
        # the current drawn from the supply is its negative
        set drawn [expr {-[mean $times $currents [expr {$end - $window}] $end]}]
        dict set result current $drawn
        dict set result pass [expr {[dict get $result margin] > 0 && abs($drawn) < [dict get $limits quiescent]}]
        lappend results $result
    }
    return $results
}

# Figures of a set of judged steps: errors, the least hold margin, the
# least low margin, the longest settling time and the largest current
proc afra_hysteresis::figures {results} {
    set errors 0
    set hold Inf
    set low Inf
    set settling -Inf
    set quiescent -Inf
    foreach result $results {
        if {![dict get $result pass]} {
            incr errors
        }
        set margin [dict get $result margin]
        if {[dict get $result kind] in {full partial}} {
            set hold [expr {min($hold, $margin)}]
        } else {
            set low [expr {min($low, $margin)}]
        }
        if {[dict exists $result settling]} {
            set time [dict get $result settling]
            if {$time eq ""} {
                set time Inf
            }
            set settling [expr {max($settling, $time)}]
        }
        set quiescent [expr {max($quiescent, abs([dict get $result current]))}]
    }
    return [dict create errors $errors steps [llength $results] hold $hold low $low settling $settling \
        quiescent $quiescent]
}

# Judge the simulation in a run folder: a dict, for each cell, of its
# limits, judged steps and figures
proc afra_hysteresis::evaluate {dir vdd corner root} {
    variable cells; variable data
    set libraries [libraries $root]
    set limits [dict create]
    foreach cell $cells {
        dict set limits $cell [limits $cell $libraries $corner]
    }
    set voltage [dict get $libraries $corner voltage]
    if {abs($voltage - $vdd) > 1e-6} {
        error "the run is at $vdd V but the Liberty of corner $corner at $voltage V, so its leakage sets no limit"
    }

    set vectors {}
    set currents {}
    foreach cell $cells {
        lappend vectors "v(z_[tag $cell])"
        lappend currents "i(vdd_[tag $cell])"
    }
    set waves [read_waves [file join $dir $data] [concat $vectors $currents]]
    set times [dict get $waves time]
    set evaluation [dict create]
    foreach cell $cells {
        set tag [tag $cell]
        set results [judge $cell [schedule $cell] $times [dict get $waves "v(z_$tag)"] \
            [dict get $waves "i(vdd_$tag)"] $vdd [dict get $limits $cell]]
        dict set evaluation $cell [dict create limits [dict get $limits $cell] results $results \
            figures [figures $results]]
    }
    return $evaluation
}

# Judge the simulation in a run folder and print its figures
proc afra_hysteresis::measure {dir vdd corner root} {
    variable report_name
    set evaluation [evaluate $dir $vdd $corner $root]
    set all {}
    set lines {}
    dict for {cell entry} $evaluation {
        lappend all {*}[dict get $entry results]
        set figures [dict get $entry figures]
        set limits [dict get $entry limits]
        lappend lines "hold_mv_$cell = [format %.1f [expr {1e3 * [dict get $figures hold]}]]"
        lappend lines "low_mv_$cell = [format %.1f [expr {1e3 * [dict get $figures low]}]]"
        lappend lines "settle_ps_$cell = [format %.1f [expr {1e12 * [dict get $figures settling]}]]"
        lappend lines "settle_limit_ps_$cell = [format %.1f [expr {1e12 * [dict get $limits fall]}]]"
        lappend lines "quiescent_na_$cell = [format %.1f [expr {1e9 * [dict get $figures quiescent]}]]"
        lappend lines "quiescent_limit_na_$cell = [format %.1f [expr {1e9 * [dict get $limits quiescent]}]]"
    }
    set figures [figures $all]

    # list every step beside the waves, failures first
    set report [open [file join $dir $report_name] w]
    foreach pass {0 1} {
        foreach result $all {
            if {[dict get $result pass] != $pass} continue
            puts $report [format "%-4s %-14s %9.3f ns %-7s %8.1f mV %9.1f nA  %s" \
                [expr {$pass ? "pass" : "FAIL"}] [dict get $result cell] [expr {1e9 * [dict get $result time]}] \
                [dict get $result kind] [expr {1e3 * [dict get $result margin]}] \
                [expr {1e9 * [dict get $result current]}] [dict get $result about]]
        }
    }
    close $report
    puts "errors = [dict get $figures errors]"
    puts "steps = [dict get $figures steps]"
    puts [join $lines \n]
}

# Limits of every gate at every corner, for the spec rows
proc afra_hysteresis::print_limits {root} {
    variable cells
    set libraries [libraries $root]
    foreach cell $cells {
        dict for {corner library} $libraries {
            set limits [limits $cell $libraries $corner]
            puts [format "%-16s %-3s settling rise %6.1f ps  fall %6.1f ps  quiescent %7.1f nA" $cell $corner \
                [expr {1e12 * [dict get $limits rise]}] [expr {1e12 * [dict get $limits fall]}] \
                [expr {1e9 * [dict get $limits quiescent]}]]
        }
    }
}

proc afra_hysteresis::main {arguments} {
    global bench_dir
    set root [file dirname $bench_dir]
    switch -- [lindex $arguments 0] {
        deck {
            if {[llength $arguments] != 2} {
                puts stderr "usage: tclsh benches/hysteresis.tcl deck OUTPUT.sp"
                exit 2
            }
            set path [lindex $arguments 1]
            file mkdir [file dirname $path]
            set text [deck $root]
            set chan [open $path w]
            puts -nonewline $chan $text
            close $chan
            puts "wrote $path, [afra_deck::format_number [end_time]] s of stimulus"
        }
        measure {
            foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
                if {![info exists ::env($name)]} {
                    puts stderr "hysteresis: $name is not set; signoff runs this after the deck"
                    exit 2
                }
            }
            if {![string is double -strict $::env(SIGNOFF_VDD)] || $::env(SIGNOFF_VDD) <= 0} {
                puts stderr "hysteresis: SIGNOFF_VDD is $::env(SIGNOFF_VDD), not a supply voltage"
                exit 2
            }
            measure $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD) $::env(SIGNOFF_CORNER) $root
        }
        limits {
            print_limits $root
        }
        default {
            puts stderr "usage: tclsh benches/hysteresis.tcl deck OUTPUT.sp | measure | limits"
            exit 2
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {afra_hysteresis::main $argv} message]} {
        puts stderr "hysteresis: $message"
        exit 1
    }
}
