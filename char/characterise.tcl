#!/usr/bin/env tclsh
# Cell characterisation

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir model.tcl]
source [file join $char_dir setup.tcl]
source [file join $char_dir deck.tcl]
source [file join $char_dir search.tcl]

namespace eval afra_char {
    variable root [file dirname $::char_dir]
    variable corner {}
    variable out {}
    variable state

    # recovery and removal: search range, resolution and the load, in s and F
    variable search_range 4e-9
    variable search_resolution 1e-12
    variable search_load 1e-15

    # a recovery that works gives Z within 0.5% of its delay with no
    # late release, and a removal keeps Z below 5% of VDD
    variable pushout 1.005
    variable glitch 0.05

    # a set-up step holds its inputs this long before the load's share, in
    # s: long enough for a keeper to pull an X lifted over VDD back to it
    variable settle 7.5e-9

    # the first table point run again with set-up steps twice as long
    # must give each delay and slew within 2% or 1 ps; a stack node that
    # floats charges under leakage and never settles, but moves a figure
    # by under 1% for each doubling of the hold
    variable settled_tolerance 0.02
    variable settled_floor 1e-12
}

# Step lengths in s, from the slew in ns and load in pF
#
# A set-up step is long enough for the cell's internal nodes to settle as
# well as Z, and a measured edge comes no sooner than a set-up step's
# length after the inputs last changed or the last measured step ended.
# Z must be within 2% of its rail at the end of a measured step; the
# energy takes off the load's charge as it stands then, so the rest of
# the settling does not count as the cell's own.
proc afra_char::setup_width {load {scale 1}} {
    variable settle
    return [expr {$scale * ($settle + $load * 25e-9)}]
}

proc afra_char::edge_width {slew load} {
    return [expr {[ramp $slew] + 1e-9 + $load * 30e-9}]
}

proc afra_char::ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

# Input vector and Z before and after one measured edge
proc afra_char::edge_vectors {cell pin input_edge side} {
    set before [expr {$input_edge eq "rise" ? 0 : 1}]
    set prepare [dict merge $side [dict create $pin $before]]
    set edge [dict merge $prepare [dict create $pin [expr {1 - $before}]]]
    return [list $prepare $edge]
}

# Whether the inputs can move from one vector to another at once with Z
# held: only falling towards a state that holds 1, or only rising
# towards one that holds 0
proc afra_char::direct {cell from_vector to_vector z} {
    if {[afra_model::get $cell kind] ne "threshold"} {
        return 1
    }
    if {[afra_model::next $cell $to_vector $z] != $z} {
        return 0
    }
    dict for {pin value} $to_vector {
        set old [dict get $from_vector $pin]
        if {$z && $value > $old} {
            return 0
        }
        if {!$z && $value < $old} {
            return 0
        }
    }
    return 1
}

# Vector that forces Z to a value before a vector is prepared
proc afra_char::anchor {cell prepare z} {
    set reset [afra_model::get $cell reset]
    set anchor {}
    foreach input [afra_model::get $cell inputs] {
        dict set anchor $input $z
    }
    if {$reset ne ""} {
        dict set anchor $reset [expr {$z ? 0 : [dict get $prepare $reset]}]
    }
    return $anchor
}

# Steps of one case: set-up steps where needed, then each measured edge.
# The cell starts with every input low and Z low. A scale of 2 makes
# every set-up step twice as long.
proc afra_char::edge_case {cell pin slew load edges {scale 1}} {
    variable corner
    set pins [afra_model::pins $cell]
    set vector {}
    foreach input $pins {
        dict set vector $input 0
    }
    set z 0
    set time [setup_width $load $scale]
    set changed 0
    set steps {}
    set measures {}
    set expected {}
    foreach edge $edges {
        dict with edge {}
        lassign [edge_vectors $cell $pin $input_edge $side] prepare after
        set setups {}
        if {![direct $cell $vector $prepare $z] || $z != $from} {
            lappend setups [anchor $cell $prepare $from]
        }
        lappend setups $prepare
        foreach setup $setups {
            if {$setup eq $vector} continue
            lappend steps [step $pins $setup $time {}]
            set changed $time
            set time [expr {$time + [setup_width $load $scale]}]
            set vector $setup
        }
        set time [expr {max($time, $changed + [setup_width $load $scale])}]
        set width [edge_width $slew $load]
        lappend steps [step $pins $after $time [list $pin [ramp $slew]]]
        set output_edge [expr {$from ? "fall" : "rise"}]
        lappend measures {*}[afra_deck::level_lines ${name}_setup [expr {$time - 1e-12}]]
        lappend measures {*}[afra_deck::edge_lines $corner $name $pin $input_edge $output_edge $time [expr {$time + $width}]]
        foreach value {setup_level delay slew supply input end} {
            lappend expected ${name}_$value
        }
        dict set widths $name $width
        set time [expr {$time + $width}]
        set changed $time
        set vector $after
        set z [expr {1 - $from}]
    }
    return [dict create load [expr {$load * 1e-12}] stop $time \
        steps $steps measures $measures expected $expected widths $widths]
}

# One input step: every pin at its level, ramps fast unless given
proc afra_char::step {pins vector time ramps} {
    set step {}
    foreach input $pins {
        set ramp $afra_deck::fast
        if {[dict exists $ramps $input]} {
            set ramp [dict get $ramps $input]
        }
        dict set step $input [list $time $ramp [dict get $vector $input]]
    }
    return $step
}

# Pad cases to one count of steps with steps that change nothing
proc afra_char::padded {cases} {
    set most 0
    foreach case $cases {
        set most [expr {max($most, [llength [dict get $case steps]])}]
    }
    set out {}
    foreach case $cases {
        set steps [dict get $case steps]
        set stop [dict get $case stop]
        set last [lindex $steps end]
        for {set count [llength $steps]} {$count < $most} {incr count} {
            set pad {}
            dict for {input entry} $last {
                dict set pad $input [list [expr {$stop - ($most - $count) * 20e-12}] $afra_deck::fast [lindex $entry 2]]
            }
            lappend steps $pad
        }
        dict set case steps $steps
        lappend out $case
    }
    return $out
}

# Deck of several cases, each a transient of its own
proc afra_char::deck_lines {cell title cases} {
    variable corner
    variable root
    set pins [afra_model::pins $cell]
    set cases [padded $cases]
    set steps [llength [dict get [lindex $cases 0] steps]]
    set netlist [file join $root build extracted $cell.spice]
    set lines [afra_deck::header $title $corner $cell $netlist $pins $steps]
    lappend lines ".control"
    foreach case $cases {
        lappend lines {*}[afra_deck::case_lines $corner $pins $steps $case]
        lappend lines {*}[dict get $case measures]
    }
    lappend lines "quit" ".endc" ".end"
    return $lines
}

# Write a deck into a fresh folder of its own and queue its run
proc afra_char::submit {name lines expected callback} {
    variable out
    set dir [file join $out run $name]
    file delete -force $dir
    file mkdir $dir
    afra_deck::write [file join $dir deck.sp] $lines
    afra_deck::spiceinit $dir
    afra_char::queue_run $name $dir $expected $callback
}

# Leakage of every resting state, one cell copy a state, by operating point
proc afra_char::leakage {cell} {
    variable corner
    variable root
    set vdd [dict get $corner vdd]
    set pins [afra_model::pins $cell]
    set netlist [file join $root build extracted $cell.spice]
    set nodes [afra_deck::instance_nodes $cell $netlist $pins]
    set lines [list "* $cell leakage" ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".include $netlist" ".temp [dict get $corner temp]" "vss vss 0 0"]
    set controls {}
    set expected {}
    set states [afra_model::states $cell]
    set index 0
    foreach state $states {
        incr index
        set map [list z z_$index vdd vdd_$index vss vss]
        set terms [list "i(vdd_$index)*$vdd"]
        foreach pin $pins {
            set level [expr {[dict get $state $pin] * $vdd}]
            lappend map in_[string tolower $pin] in_${index}_[string tolower $pin]
            lappend lines "v${index}_[string tolower $pin] in_${index}_[string tolower $pin] 0 $level"
            lappend terms "i(v${index}_[string tolower $pin])*$level"
        }
        lappend lines "vdd_$index vdd_$index 0 $vdd"
        lappend lines "xcell_$index [string map $map $nodes] $cell"
        lappend lines ".nodeset v(z_$index)=[expr {[dict get $state Z] * $vdd}]"
        set node [afra_model::get $cell state_node]
        if {$node ne ""} {
            lappend lines ".nodeset v(xcell_$index.[string tolower $node])=[expr {(1 - [dict get $state Z]) * $vdd}]"
        }
        lappend controls "let s${index}_power = -([join $terms +])" \
            "let s${index}_level = v(z_$index)" \
            "echo \"afra value s${index}_power \$&s${index}_power\"" \
            "echo \"afra value s${index}_level \$&s${index}_level\""
        lappend expected s${index}_power s${index}_level
    }
    lappend lines ".control" "op" {*}$controls "quit" ".endc" ".end"
    submit $cell.leakage $lines $expected [list afra_char::leakage_done $cell $states]
}

proc afra_char::leakage_done {cell states values} {
    variable corner
    variable state
    set vdd [dict get $corner vdd]
    set index 0
    set leakage {}
    foreach entry $states {
        incr index
        set level [dict get $values s${index}_level]
        if {abs($level - [dict get $entry Z] * $vdd) > 0.1 * $vdd} {
            error "state [afra_model::when $entry] rests at Z = $level V"
        }
        set power [dict get $values s${index}_power]
        if {$power <= 0} {
            error "state [afra_model::when $entry] draws no power ($power W)"
        }
        lappend leakage [dict create state $entry value [expr {$power * 1e12}]]
    }
    dict set state($cell) leakage $leakage
}

# Arcs of one input pin: pick the side states, then sweep the tables
proc afra_char::pin_arcs {cell pin} {
    set candidates {}
    set cases {}
    set expected {}
    lassign [afra_setup::pick_point] slew load
    foreach input_edge {rise fall} {
        set count 0
        foreach entry [afra_model::side_states $cell $pin $input_edge] {
            lassign $entry side from to
            set name ${input_edge}_[incr count]
            lappend candidates [list $input_edge $name $side $from]
            set edge [dict create name $name side $side from $from input_edge $input_edge]
            set case [edge_case $cell $pin $slew $load [list $edge]]
            lappend cases $case
            lappend expected {*}[dict get $case expected]
        }
    }
    if {![llength $cases]} {
        error "$cell has no arc from $pin"
    }
    submit $cell.$pin.pick [deck_lines $cell "$cell side states of $pin" $cases] $expected \
        [list afra_char::picked $cell $pin $candidates]
}

# Take the slowest side state for delay and for slew, then queue the sweep
proc afra_char::picked {cell pin candidates values} {
    sweep $cell $pin [pick_edges $candidates $values]
}

# Edges to sweep from the one-point runs: each input edge at the side
# state of the longest delay, and at that of the longest slew as well
# where its slew is more than 1% longer
proc afra_char::pick_edges {candidates values} {
    set edges {}
    foreach input_edge {rise fall} {
        set slowest_delay ""
        set slowest_slew ""
        foreach candidate $candidates {
            lassign $candidate edge name side from
            if {$edge ne $input_edge} continue
            check_setup $values $name $from
            set delay [dict get $values ${name}_delay]
            set slew [dict get $values ${name}_slew]
            if {$slowest_delay eq "" || $delay > [lindex $slowest_delay 0]} {
                set slowest_delay [list $delay $side $from $slew]
            }
            if {$slowest_slew eq "" || $slew > [lindex $slowest_slew 0]} {
                set slowest_slew [list $slew $side $from]
            }
        }
        if {$slowest_delay eq ""} continue
        lassign $slowest_delay -> side from slew_there
        set slew_apart [expr {[lindex $slowest_slew 0] > 1.01 * $slew_there}]
        set purposes {delay slew energy}
        if {$slew_apart} {
            set purposes {delay energy}
        }
        lappend edges [dict create name ${input_edge}_d side $side from $from \
            input_edge $input_edge purposes $purposes]
        if {$slew_apart} {
            lassign $slowest_slew -> side from
            lappend edges [dict create name ${input_edge}_s side $side from $from \
                input_edge $input_edge purposes {slew}]
        }
    }
    return $edges
}

proc afra_char::check_setup {values name from} {
    variable corner
    set vdd [dict get $corner vdd]
    set level [dict get $values ${name}_setup_level]
    if {abs($level - $from * $vdd) > 0.1 * $vdd} {
        error "$name: Z is at $level V before its edge, where the model holds it at [expr {$from * $vdd}] V"
    }
}

# Whether an edge's delay and slew stand when its set-up steps are twice
# as long, that is whether the cell had settled before it
proc afra_char::check_settled {values name check} {
    variable settled_tolerance
    variable settled_floor
    foreach value {delay slew} {
        set short [dict get $values ${name}_$value]
        set long [dict get $values ${check}_$value]
        set apart [expr {abs($short - $long)}]
        if {$apart > $settled_floor && $apart > $settled_tolerance * abs($long)} {
            error [format "%s: the %s is %.2f ps after set-up steps and %.2f ps after steps twice as long; the cell has not settled before its edge" \
                $name $value [expr {$short * 1e12}] [expr {$long * 1e12}]]
        }
    }
}

proc afra_char::check_end {values name from} {
    variable corner
    set vdd [dict get $corner vdd]
    set end [dict get $values ${name}_end]
    if {abs($end - (1 - $from) * $vdd) > 0.02 * $vdd} {
        error "$name: Z ends its step at $end V, not within 2% of its rail"
    }
    return $end
}

# Table sweep of one pin, and last the first point again with set-up
# steps twice as long; the lightest load has the shortest set-up steps
proc afra_char::sweep {cell pin edges} {
    set cases {}
    set expected {}
    set index 0
    foreach slew [afra_setup::slews] {
        foreach load [afra_setup::loads] {
            set named {}
            foreach edge $edges {
                dict set edge name p${index}_[dict get $edge name]
                lappend named $edge
            }
            set case [edge_case $cell $pin $slew $load $named]
            lappend cases $case
            lappend expected {*}[dict get $case expected]
            incr index
        }
    }
    set named {}
    foreach edge $edges {
        dict set edge name c_[dict get $edge name]
        lappend named $edge
    }
    set case [edge_case $cell $pin [lindex [afra_setup::slews] 0] \
        [lindex [afra_setup::loads] 0] $named 2]
    lappend cases $case
    lappend expected {*}[dict get $case expected]
    submit $cell.$pin.table [deck_lines $cell "$cell tables of $pin" $cases] $expected \
        [list afra_char::swept $cell $pin $edges $cases]
}

# Tables of one pin from its sweep; energy waits for the leakage
proc afra_char::swept {cell pin edges cases values} {
    variable corner
    variable state
    set vdd [dict get $corner vdd]
    foreach edge $edges {
        set input_edge [dict get $edge input_edge]
        set from [dict get $edge from]
        set check c_[dict get $edge name]
        check_setup $values $check $from
        check_end $values $check $from
        check_settled $values p0_[dict get $edge name] $check
        set output_edge [expr {$from ? "fall" : "rise"}]
        set delay {}
        set slew {}
        set energy {}
        set charges {}
        set index 0
        foreach slew_ns [afra_setup::slews] {
            set delay_row {}
            set slew_row {}
            set energy_row {}
            foreach load [afra_setup::loads] {
                set case [lindex $cases $index]
                set name p${index}_[dict get $edge name]
                check_setup $values $name $from
                set end [check_end $values $name $from]
                lappend delay_row [expr {[dict get $values ${name}_delay] * 1e9}]
                lappend slew_row [expr {[dict get $values ${name}_slew] * 1e9}]
                lappend energy_row [list [dict get $values ${name}_supply] \
                    [dict get $case widths $name] [dict get $case load] $end]
                set charge [dict get $values ${name}_input]
                lappend charges [expr {($input_edge eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
                incr index
            }
            lappend delay $delay_row
            lappend slew $slew_row
            lappend energy $energy_row
        }
        set vectors [edge_vectors $cell $pin $input_edge [dict get $edge side]]
        set after [dict merge [lindex $vectors 1] [dict create Z [expr {1 - $from}]]]
        set arc [dict create related $pin output_edge $output_edge input_edge $input_edge \
            side [dict get $edge side] after $after]
        foreach purpose [dict get $edge purposes] {
            switch -- $purpose {
                delay {dict set arc delay $delay}
                slew {dict set arc slew $slew}
                energy {dict set arc raw_energy $energy}
            }
        }
        if {"delay" in [dict get $edge purposes]} {
            dict set state($cell) charge $pin $input_edge $charges
        }
        dict lappend state($cell) raw_arcs $arc
    }
}

# Recovery and removal of the reset against the falling edge of each input
# with the other input high
proc afra_char::constraints {cell} {
    variable state
    variable search_range
    set reset [afra_model::get $cell reset]
    if {$reset eq ""} return
    foreach related [afra_model::get $cell inputs] {
        set searches {}
        foreach constrained_slew [afra_setup::constraint_slews] {
            foreach related_slew [afra_setup::constraint_slews] {
                foreach type {recovery removal} {
                    set side [expr {$type eq "recovery" ? "below" : "above"}]
                    lappend searches [dict create type $type \
                        constrained_slew $constrained_slew related_slew $related_slew \
                        search [afra_search::start -$search_range $search_range $side]]
                }
            }
        }
        dict set state($cell) searches $related $searches
        search_round $cell $related 0
    }
}

# One race of the reset release against a falling input: the reset is
# released offset s after the input falls, both at their 50% points
proc afra_char::race_case {cell related constrained_slew related_slew offset name {falls 1}} {
    variable corner
    variable search_load
    set vdd [dict get $corner vdd]
    set reset [afra_model::get $cell reset]
    set pins [afra_model::pins $cell]
    set reset_ramp [ramp $constrained_slew]
    set related_ramp [ramp $related_slew]
    set start 2e-9
    set centre [expr {$start + 0.1e-9 + max($reset_ramp / 2 - $offset, $related_ramp / 2)}]
    set release [expr {$centre + $offset}]
    set stop [expr {max($release + $reset_ramp / 2, $centre + $related_ramp / 2) + 2e-9}]
    set steps {}
    set step {}
    foreach pin $pins {
        dict set step $pin [list 0.5e-9 $afra_deck::fast [expr {$pin eq $reset}]]
    }
    lappend steps $step
    set step {}
    foreach pin $pins {
        dict set step $pin [list 1e-9 $afra_deck::fast 1]
    }
    lappend steps $step
    set step {}
    foreach pin $pins {
        if {$pin eq $reset} {
            dict set step $pin [list [expr {$release - $reset_ramp / 2}] $reset_ramp 0]
        } elseif {$pin eq $related && $falls} {
            dict set step $pin [list [expr {$centre - $related_ramp / 2}] $related_ramp 0]
        } else {
            dict set step $pin [list $start $afra_deck::fast 1]
        }
    }
    lappend steps $step
    set half [afra_deck::format_number [expr {$vdd / 2}]]
    set high [afra_deck::format_number [expr {$vdd * 0.9}]]
    set from [afra_deck::format_number $start]
    set to [afra_deck::format_number [expr {$stop - 1e-12}]]
    set measures [list \
        "let ${name}_cross = -1" \
        "let ${name}_settled = -1" \
        "meas tran ${name}_cross when v(z)=$half rise=1 td=$from" \
        "meas tran ${name}_settled when v(z)=$high rise=1 td=$from" \
        "meas tran ${name}_high max v(z) from=$from to=$to" \
        "meas tran ${name}_end find v(z) at=$to" \
        "let ${name}_low = ${name}_end" \
        "if ${name}_settled > 0" \
        "meas tran ${name}_low min v(z) from=\$&${name}_settled to=$to" \
        "end"]
    foreach value {cross high end low} {
        lappend measures "echo \"afra value ${name}_$value \$&${name}_$value\""
    }
    set expected [list ${name}_cross ${name}_high ${name}_end ${name}_low]
    return [dict create load $search_load stop $stop steps $steps measures $measures \
        expected $expected release $release]
}

# Run one round of the searches against one input, both ends first
proc afra_char::search_round {cell related round} {
    variable state
    variable search_range
    variable search_resolution
    set limit [expr {int(ceil(log(2 * $search_range / $search_resolution) / log(2))) + 2}]
    if {$round > $limit} {
        error "the recovery and removal searches against $cell/$related did not close in $limit rounds"
    }
    set cases {}
    set expected {}
    if {$round == 0} {
        set references {}
        foreach constrained_slew [afra_setup::constraint_slews] {
            set case [race_case $cell $related $constrained_slew \
                [lindex [afra_setup::constraint_slews] 0] 0 ref_[llength $cases] 0]
            lappend references [dict get $case release]
            lappend cases $case
            lappend expected {*}[dict get $case expected]
        }
        dict set state($cell) releases $related $references
    }
    set trials {}
    foreach search [dict get $state($cell) searches $related] {
        set offsets {}
        foreach offset [afra_search::trials [dict get $search search]] {
            set name t[llength $cases]
            set case [race_case $cell $related [dict get $search constrained_slew] \
                [dict get $search related_slew] $offset $name]
            lappend cases $case
            lappend expected {*}[dict get $case expected]
            lappend offsets [list $name [dict get $case release]]
        }
        lappend trials $offsets
    }
    submit $cell.$related.race$round \
        [deck_lines $cell "$cell recovery and removal against $related, round $round" $cases] \
        $expected [list afra_char::searched $cell $related $round $trials]
}

# Judge each trial, then run the next round or write the tables
proc afra_char::searched {cell related round trials values} {
    variable state
    variable corner
    variable search_resolution
    set vdd [dict get $corner vdd]
    if {$round == 0} {
        set references {}
        foreach release [dict get $state($cell) releases $related] {
            set index [llength $references]
            set cross [dict get $values ref_${index}_cross]
            if {$cross < 0} {
                error "Z did not rise when the reset was released with both inputs high"
            }
            lappend references [expr {$cross - $release}]
        }
        dict set state($cell) references $related $references
    }
    set searches {}
    set open 0
    foreach search [dict get $state($cell) searches $related] offsets $trials {
        set reference [lindex [dict get $state($cell) references $related] \
            [lsearch -exact [afra_setup::constraint_slews] [dict get $search constrained_slew]]]
        set outcomes {}
        foreach trial $offsets {
            lassign $trial name release
            lappend outcomes [race_works [dict get $search type] $values $name $release $reference $vdd]
        }
        if {[catch {afra_search::update [dict get $search search] $outcomes} updated]} {
            error "[dict get $search type] of the reset against $cell/$related: $updated"
        }
        dict set search search $updated
        if {![afra_search::done $updated $search_resolution]} {
            incr open
        }
        lappend searches $search
    }
    dict set state($cell) searches $related $searches
    if {$open} {
        search_round $cell $related [expr {$round + 1}]
        return
    }

    # tables in ns, the constrained slew down the rows
    foreach type {recovery removal} {
        set rows {}
        foreach constrained_slew [afra_setup::constraint_slews] {
            set row {}
            foreach related_slew [afra_setup::constraint_slews] {
                foreach search $searches {
                    if {[dict get $search type] eq $type
                            && [dict get $search constrained_slew] == $constrained_slew
                            && [dict get $search related_slew] == $related_slew} {
                        set offset [afra_search::limit [dict get $search search]]
                        lappend row [expr {($type eq "recovery" ? -$offset : $offset) * 1e9}]
                    }
                }
            }
            lappend rows $row
        }
        dict lappend state($cell) constraints [dict create pin [afra_model::get $cell reset] \
            related $related type ${type}_falling edge fall values $rows]
    }
}

# Whether one race ends as the constraint wants: a recovery releases Z
# with no more than the allowed push-out and no dip after it settles, a
# removal keeps Z low
proc afra_char::race_works {type values name release reference vdd} {
    variable pushout
    variable glitch
    set cross [dict get $values ${name}_cross]
    if {$type eq "recovery"} {
        return [expr {$cross > 0 && $cross - $release <= $reference * $pushout
            && [dict get $values ${name}_low] >= 0.9 * $vdd
            && [dict get $values ${name}_end] >= 0.95 * $vdd}]
    }
    return [expr {[dict get $values ${name}_high] < $glitch * $vdd}]
}

# Liberty arc type and sense of an arc
proc afra_char::arc_kind {cell pin output_edge} {
    if {[afra_model::get $cell kind] eq "inverter"} {
        return {combinational negative_unate}
    }
    if {$pin eq [afra_model::get $cell reset]} {
        if {$output_edge eq "fall"} {
            return {clear negative_unate}
        }
        return {combinational negative_unate}
    }
    return {combinational positive_unate}
}

# Cell area from its LEF, in um2
proc afra_char::area {cell} {
    variable root
    set path [file join $root build lef $cell.lef]
    if {![file exists $path]} {
        error "no LEF view $path; build the cells first"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {![regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;} $text -> width height]} {
        error "$path gives no SIZE"
    }
    return [expr {round($width * $height * 1e4) / 1e4}]
}

proc afra_char::same_state {one other} {
    if {[dict size $one] != [dict size $other]} {
        return 0
    }
    dict for {key value} $one {
        if {![dict exists $other $key] || [dict get $other $key] != $value} {
            return 0
        }
    }
    return 1
}

# Results of a cell, with energy less leakage and the load's charge
proc afra_char::assemble {cell} {
    variable corner
    variable state
    set vdd [dict get $corner vdd]
    set results [dict create cell $cell corner [dict get $corner name] area [area $cell] \
        arcs {} leakage {} capacitance {} constraints {}]
    if {[afra_model::get $cell kind] eq "physical"} {
        return $results
    }
    set leakage [dict get $state($cell) leakage]
    dict set results leakage $leakage
    set grouped [dict create]
    foreach arc [dict get $state($cell) raw_arcs] {
        set key [list [dict get $arc related] [dict get $arc output_edge]]
        dict set grouped $key [dict merge [expr {[dict exists $grouped $key] ? [dict get $grouped $key] : {}}] $arc]
    }
    set keys {}
    foreach pin [afra_model::pins $cell] {
        foreach output_edge {rise fall} {
            if {[dict exists $grouped [list $pin $output_edge]]} {
                lappend keys [list $pin $output_edge]
            }
        }
    }
    foreach key $keys {
        set arc [dict get $grouped $key]
        lassign $key pin output_edge
        set after [dict get $arc after]
        set power ""
        foreach entry $leakage {
            if {[same_state [dict get $entry state] $after]} {
                set power [expr {[dict get $entry value] * 1e-12}]
            }
        }
        if {$power eq ""} {
            error "no leakage for the state after $pin's edge"
        }
        set energy {}
        foreach row [dict get $arc raw_energy] {
            set out {}
            foreach entry $row {
                lassign $entry supply width load end
                set joules [expr {-$supply * $vdd - $power * $width}]
                if {$output_edge eq "rise"} {
                    set joules [expr {$joules - $load * $vdd * $end}]
                }
                lappend out [expr {$joules * 1e12}]
            }
            lappend energy $out
        }
        lassign [arc_kind $cell $pin $output_edge] type sense
        dict lappend results arcs [dict create related $pin output_edge $output_edge \
            type $type sense $sense side [dict get $arc side] \
            delay [dict get $arc delay] slew [dict get $arc slew] energy $energy]
    }
    foreach pin [afra_model::pins $cell] {
        set cap {}
        foreach input_edge {rise fall} {
            set charges [dict get $state($cell) charge $pin $input_edge]
            set total 0.0
            foreach charge $charges {
                if {$charge <= 0} {
                    error "input $pin drew no charge on its $input_edge edge"
                }
                set total [expr {$total + $charge}]
            }
            dict set cap $input_edge [expr {$total / [llength $charges]}]
        }
        dict set results capacitance $pin $cap
    }
    # constraints in pin order, whichever search closed first
    if {[dict exists $state($cell) constraints]} {
        set ordered {}
        foreach related [afra_model::get $cell inputs] {
            foreach type {recovery_falling removal_falling} {
                foreach constraint [dict get $state($cell) constraints] {
                    if {[dict get $constraint related] eq $related && [dict get $constraint type] eq $type} {
                        lappend ordered $constraint
                    }
                }
            }
        }
        dict set results constraints $ordered
    }
    return $results
}

proc afra_char::usage {} {
    puts stderr "usage: tclsh char/characterise.tcl OUTDIR CORNER ... \[-cells CELL ...\]"
    exit 2
}

# Queue every run of the cells at this interpreter's corner
proc afra_char::start {corner_name directory cells} {
    variable corner
    variable out
    variable state
    set corner [afra_setup::corner $corner_name]
    set out [file normalize $directory]
    file mkdir $out
    foreach cell $cells {
        set state($cell) [dict create]
        file delete -force [file join $out $cell.dict]
        if {[afra_model::get $cell kind] eq "physical"} continue
        leakage $cell
        constraints $cell
        foreach pin [afra_model::pins $cell] {
            pin_arcs $cell $pin
        }
    }
}

# Write the results of every cell, or stop at the first that fails
proc afra_char::finish {cells} {
    variable out
    foreach cell $cells {
        set results [assemble $cell]
        set chan [open [file join $out $cell.dict.tmp] w]
        puts $chan $results
        close $chan
        file rename -force [file join $out $cell.dict.tmp] [file join $out $cell.dict]
    }
}

proc afra_char::main {argv} {
    set cells {}
    set position [lsearch -exact $argv -cells]
    if {$position >= 0} {
        set cells [lrange $argv $position+1 end]
        set argv [lrange $argv 0 $position-1]
    }
    if {[llength $argv] < 2} usage
    set corners [lassign $argv out]
    if {![llength $cells]} {
        set cells [afra_model::names]
    }
    foreach cell $cells {
        afra_model::get $cell
    }
    foreach name $corners {
        afra_setup::corner $name
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        puts stderr "characterisation: set PDK_ROOT to the folder that holds the ihp-sg13g2 kit"
        exit 1
    }
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} afra_runner::limit]} {
        set afra_runner::limit 1
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    puts "characterising [join $cells {, }] at [join $corners {, }] with $afra_runner::limit ngspice runs at once"

    # one interpreter a corner, all sharing the runner
    set started [clock milliseconds]
    foreach name $corners {
        interp create $name
        interp eval $name [list set ::argv0 {}]
        interp eval $name [list source [file join $::char_dir characterise.tcl]]
        interp alias $name afra_char::queue_run {} afra_runner::submit $name
        if {[catch {interp eval $name [list afra_char::start $name [file join $out $name] $cells]} message]} {
            puts stderr "characterisation failed at $name: $message"
            exit 1
        }
    }
    afra_runner::wait
    if {[llength $afra_runner::failures]} {
        foreach failure $afra_runner::failures {
            puts stderr "characterisation failed: $failure"
        }
        exit 1
    }
    foreach name $corners {
        if {[catch {interp eval $name [list afra_char::finish $cells]} message]} {
            puts stderr "characterisation failed at $name: $message"
            exit 1
        }
    }
    puts "characterised [llength $cells] cells at [join $corners {, }] in [expr {([clock milliseconds] - $started) / 1000.0}] s"
}

if {[info script] eq $::argv0} {
    source [file join $::char_dir runner.tcl]
    afra_char::main $argv
}
