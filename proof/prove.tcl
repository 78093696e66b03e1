#!/usr/bin/env tclsh
# Full adder mapping proof

set proof_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $proof_root char model.tcl]
source [file join $proof_root proof mapping.tcl]
source [file join $proof_root proof network.tcl]
source [file join $proof_root proof netlist.tcl]

namespace eval afra_proof {
    variable bits 4
    variable seed 20261223
    variable shown 12

    # register of every output rail, the plan's TH22 with reset
    variable register {kind threshold threshold 2 weights {1 1}}

    variable failures [dict create]
    variable context ""
    variable phase ""
    variable judged 0
}

# Record a failure once for each kind of message
proc afra_proof::fail {message} {
    variable failures
    variable context
    set key $message
    if {![dict exists $failures $key]} {
        dict set failures $key [dict create count 0 first "$context: $message"]
    }
    dict set failures $key count [expr {[dict get $failures $key count] + 1}]
}

proc afra_proof::failure_count {} {
    variable failures
    set total 0
    dict for {key entry} $failures {
        incr total [dict get $entry count]
    }
    return $total
}

proc afra_proof::clear {} {
    variable failures
    set failures [dict create]
}

# Full adder truth: the rail of CO and of S that must assert
proc afra_proof::expected {x y ci} {
    set total [expr {$x + $y + $ci}]
    return [dict create CO [expr {$total >= 2}] S [expr {$total % 2}]]
}

# Ordered partitions of a set: every way for its members to arrive in
# steps of one or more at a time
proc afra_proof::partitions {members} {
    if {![llength $members]} {
        return [list {}]
    }
    set result {}
    set count [llength $members]
    for {set code 1} {$code < (1 << $count)} {incr code} {
        set first {}
        set rest {}
        for {set index 0} {$index < $count} {incr index} {
            if {$code & (1 << $index)} {
                lappend first [lindex $members $index]
            } else {
                lappend rest [lindex $members $index]
            }
        }
        foreach tail [partitions $rest] {
            lappend result [concat [list $first] $tail]
        }
    }
    return $result
}

# One full adder as a network, each rail a gate named after it
proc afra_proof::full_adder_network {mapping} {
    set network [dict create]
    dict for {rail entry} [dict get $mapping rails] {
        dict set network $rail [dict create kind threshold \
            threshold [dict get $entry threshold] weights [dict get $entry weights] \
            inputs [dict get $entry inputs] output $rail reset ""]
    }
    return $network
}

# Judge one firing of the full adder against the walk's target
proc afra_proof::judge_full_adder {target gate net level} {
    variable phase
    variable judged
    incr judged
    set want [expected {*}$target]

    # monotonic rails
    if {$phase eq "data" && !$level} {
        fail "rail $net falls while the inputs go to DATA"
    }
    if {$phase ne "data" && $level} {
        fail "rail $net rises while the inputs go to NULL"
    }

    # rail exclusion and the truth table
    foreach output {CO S} {
        set zero [afra_network::level ${output}0]
        set one [afra_network::level ${output}1]
        if {$zero && $one} {
            fail "both rails of $output are asserted"
        }
        if {($zero && [dict get $want $output] == 1) || ($one && [dict get $want $output] == 0)} {
            fail "$output asserts the wrong rail"
        }
    }

    # input completeness
    set complete [full_adder_complete]
    set inputs_data 0
    set inputs_null 0
    foreach input {X Y CI} {
        set high [expr {[afra_network::level ${input}0] || [afra_network::level ${input}1]}]
        incr inputs_data $high
        incr inputs_null [expr {!$high}]
    }
    if {$phase eq "data" && $complete eq "data" && $inputs_data < 3} {
        fail "both outputs are DATA before every input is DATA"
    }
    if {$phase eq "null" && $complete eq "null" && $inputs_null < 3} {
        fail "both outputs are NULL before every input is NULL"
    }
}

# data when CO and S both hold DATA, null when both are NULL, else ""
proc afra_proof::full_adder_complete {} {
    set data 0
    set null 0
    foreach output {CO S} {
        if {[afra_network::level ${output}0] || [afra_network::level ${output}1]} {
            incr data
        } else {
            incr null
        }
    }
    if {$data == 2} {return data}
    if {$null == 2} {return null}
    return ""
}

proc afra_proof::describe {steps} {
    return [join [lmap step $steps {string cat "{" [join $step " "] "}"}] " "]
}

# Walk every sequence of input sets through one full adder
#
# The inputs rise in every ordered partition and fall in every other,
# and between two input steps the gates fire one at a time in every
# order, so every state that some set of delays can reach is judged.
proc afra_proof::full_adder {mapping} {
    variable context
    variable phase
    variable judged
    set network [full_adder_network $mapping]
    afra_network::load $network
    foreach net {X0 X1 Y0 Y1 CI0 CI1 CO0 CO1 S0 S1} {
        afra_network::set_level $net 0
    }
    set null_state [lmap gate $afra_network::gates {string cat 0}]
    set orders [partitions {X Y CI}]
    set walks 0
    set states 0
    set judged 0

    for {set code 0} {$code < 8} {incr code} {
        set target [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
        lassign $target x y ci
        set levels [dict create X $x Y $y CI $ci]
        set watch [list afra_proof::judge_full_adder $target]
        foreach rise $orders {
            foreach fall $orders {
                incr walks
                set context "X=$x Y=$y CI=$ci arriving [describe $rise], leaving [describe $fall]"
                foreach net {X0 X1 Y0 Y1 CI0 CI1} {
                    afra_network::set_level $net 0
                }

                # NULL to DATA
                set phase data
                set reached [list $null_state]
                foreach step $rise {
                    foreach input $step {
                        afra_network::set_level $input[dict get $levels $input] 1
                    }
                    lassign [afra_network::explore $reached $watch] reached stable
                    incr states [llength $reached]
                }
                set complete {}
                foreach state $stable {
                    afra_network::restore $state
                    if {[full_adder_complete] ne "data"} {
                        fail "the gates rest with an output at NULL after every input is DATA"
                    } else {
                        lappend complete $state
                    }
                }

                # DATA to NULL, begun only once both outputs are DATA
                set phase null
                set reached $complete
                foreach step $fall {
                    foreach input $step {
                        afra_network::set_level $input[dict get $levels $input] 0
                    }
                    lassign [afra_network::explore $reached $watch] reached stable
                    incr states [llength $reached]
                }
                foreach state $stable {
                    if {$state ne $null_state} {
                        fail "the gates rest with a rail asserted after every input is NULL"
                    }
                }
                if {![llength $complete]} {
                    fail "no state completes the DATA wavefront"
                }
            }
        }
    }

    # reset from every state of the gates with every input at NULL
    set phase reset
    set context "every gate state with the inputs at NULL"
    foreach net {X0 X1 Y0 Y1 CI0 CI1} {
        afra_network::set_level $net 0
    }
    set count [llength $null_state]
    set starts {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        lappend starts [lmap index [lsearch -all $null_state *] {expr {($code >> $index) & 1}}]
    }
    lassign [afra_network::explore $starts {}] reached stable
    foreach state $stable {
        if {$state ne $null_state} {
            fail "the gates rest at $state, not NULL"
        }
    }
    return [dict create walks $walks states $states firings $judged starts [llength $starts]]
}

# The 4-bit ripple adder with output registers, from the mapping
proc afra_proof::adder_network {mapping} {
    variable bits
    variable register
    set network [dict create]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set nets [dict create X0 "X0\[$bit\]" X1 "X1\[$bit\]" Y0 "Y0\[$bit\]" Y1 "Y1\[$bit\]"]
        if {$bit == 0} {
            dict set nets CI0 CI0
            dict set nets CI1 CI1
        } else {
            dict set nets CI0 "fa[expr {$bit - 1}].CO0"
            dict set nets CI1 "fa[expr {$bit - 1}].CO1"
        }
        foreach rail {CO0 CO1 S0 S1} {
            dict set nets $rail "fa$bit.$rail"
        }
        dict for {rail entry} [dict get $mapping rails] {
            dict set network "fa$bit.$rail" [dict create kind threshold \
                threshold [dict get $entry threshold] weights [dict get $entry weights] \
                inputs [lmap input [dict get $entry inputs] {dict get $nets $input}] \
                output [dict get $nets $rail] reset ""]
        }
        foreach rail {S0 S1} {
            dict set network "reg.$rail\[$bit\]" [dict merge $register [dict create \
                inputs [list "fa$bit.$rail" KI] output "$rail\[$bit\]" reset RST]]
        }
    }
    set last [expr {$bits - 1}]
    foreach rail {CO0 CO1} {
        dict set network "reg.$rail" [dict merge $register [dict create \
            inputs [list "fa$last.$rail" KI] output $rail reset RST]]
    }
    return $network
}

# Dual-rail inputs and outputs of the adder, each as its two rails
proc afra_proof::adder_inputs {} {
    variable bits
    set result {}
    foreach operand {X Y} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend result [list "${operand}0\[$bit\]" "${operand}1\[$bit\]"]
        }
    }
    lappend result {CI0 CI1}
    return $result
}

proc afra_proof::adder_outputs {} {
    variable bits
    set result {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend result [list "S0\[$bit\]" "S1\[$bit\]"]
    }
    lappend result {CO0 CO1}
    return $result
}

# Rail of every input and output net that asserts for one operand set
proc afra_proof::adder_levels {x y ci} {
    variable bits
    set levels [dict create CI[expr {$ci}] 1 CI[expr {!$ci}] 0]
    set carry $ci
    for {set bit 0} {$bit < $bits} {incr bit} {
        set a [expr {($x >> $bit) & 1}]
        set b [expr {($y >> $bit) & 1}]
        foreach {operand level} [list X $a Y $b] {
            dict set levels "${operand}${level}\[$bit\]" 1
            dict set levels "${operand}[expr {!$level}]\[$bit\]" 0
        }
        set sum [expr {$a ^ $b ^ $carry}]
        set carry [expr {($a + $b + $carry) >= 2}]
        dict set levels "S${sum}\[$bit\]" 1
        dict set levels "S[expr {!$sum}]\[$bit\]" 0
        dict set levels "fa$bit.S$sum" 1
        dict set levels "fa$bit.S[expr {!$sum}]" 0
        dict set levels "fa$bit.CO$carry" 1
        dict set levels "fa$bit.CO[expr {!$carry}]" 0
    }
    dict set levels CO$carry 1
    dict set levels CO[expr {!$carry}] 0
    return $levels
}

# Count dual-rail pairs holding DATA and NULL among the given pairs
proc afra_proof::pair_counts {pairs} {
    set data 0
    set null 0
    foreach pair $pairs {
        lassign $pair zero one
        if {[afra_network::level $zero] || [afra_network::level $one]} {
            incr data
        } else {
            incr null
        }
    }
    return [list $data $null]
}

# Judge one firing inside the 4-bit adder
proc afra_proof::judge_adder {levels pairs gate net level} {
    variable phase
    variable judged
    incr judged
    if {$afra_network::kind($gate) eq "inverter"} {
        return
    }
    switch -- $phase {
        data {
            if {!$level} {
                fail "$net falls while the inputs go to DATA"
            }
        }
        null {
            if {$level} {
                fail "$net rises while the inputs go to NULL"
            }
        }
        hold {
            fail "$net moves to $level when KI falls with the inputs at DATA"
        }
        request {
            fail "$net moves to $level when KI rises with the inputs at NULL"
        }
    }

    # rail exclusion and the truth table where the net's meaning is known
    if {[dict exists $pairs $net]} {
        if {$level && [afra_network::level [dict get $pairs $net]]} {
            fail "both rails of $net and [dict get $pairs $net] are asserted"
        }
    }
    if {$level && [dict exists $levels $net] && ![dict get $levels $net]} {
        fail "$net asserts against the truth table"
    }

    # input completeness at the registered outputs
    lassign [pair_counts [adder_outputs]] data null
    lassign [pair_counts [adder_inputs]] in_data in_null
    if {$phase eq "data" && $null == 0 && $in_null > 0} {
        fail "every output is DATA while an input is still NULL"
    }
    if {$phase eq "null" && $data == 0 && $in_data > 0} {
        fail "every output is NULL while an input is still DATA"
    }
}

# Shuffle a list with the network's seeded sequence
proc afra_proof::shuffle {items} {
    set result {}
    while {[llength $items]} {
        set index [afra_network::random [llength $items]]
        lappend result [lindex $items $index]
        set items [lreplace $items $index $index]
    }
    return $result
}

# Fire a few gates after an input moves, so that later inputs arrive
# while earlier ones are still passing
proc afra_proof::partial_fire {watch} {
    afra_network::fire [afra_network::random 4] $watch
}

# Threshold gates whose output is high
proc afra_proof::high_gates {} {
    set result {}
    foreach gate $afra_network::gates {
        if {$afra_network::kind($gate) eq "threshold" && [afra_network::level $afra_network::output($gate)]} {
            lappend result $gate
        }
    }
    return $result
}

# Does the adder complete a wavefront with one gate held where it was?
proc afra_proof::completes_without {gate inputs_to start direction} {
    afra_network::restore $start
    foreach {net level} $inputs_to {
        afra_network::set_level $net $level
    }
    afra_network::fire all "" [list $gate]
    lassign [pair_counts [adder_outputs]] data null
    return [expr {$direction ? $null == 0 : $data == 0}]
}

# Walk all 512 operand sets through the 4-bit adder, a NULL wavefront
# between each pair, and judge every firing
#
# Inputs arrive and leave one rail at a time in a seeded order with a
# few gates firing in between. Every gate that moves in a wavefront must
# be observed: held back, it must keep the outputs from completing.
proc afra_proof::adder {network {observe 1}} {
    variable seed
    variable context
    variable phase
    variable judged
    afra_network::load $network
    afra_network::seed $seed
    set judged 0
    set observed 0
    set depth 0
    set deepest 0

    # pairs of rails whose meaning is known
    set pairs [dict create]
    foreach pair [concat [adder_outputs] [adder_inputs]] {
        lassign $pair zero one
        dict set pairs $zero $one
        dict set pairs $one $zero
    }
    foreach gate $afra_network::gates {
        set net $afra_network::output($gate)
        if {[regexp {^(fa\d+\.(?:CO|S))([01])$} $net -> stem rail]} {
            dict set pairs $net $stem[expr {!$rail}]
        }
    }

    # reset with the inputs at NULL, then request DATA
    set context "reset"
    set phase reset
    afra_network::set_level RST 1
    afra_network::set_level KI 0
    afra_network::fire all ""
    afra_network::set_level RST 0
    afra_network::fire all ""

    for {set code 0} {$code < 512} {incr code} {
        set x [expr {$code & 15}]
        set y [expr {($code >> 4) & 15}]
        set ci [expr {($code >> 8) & 1}]
        set levels [adder_levels $x $y $ci]
        set context "$x + $y + $ci"
        set watch [list afra_proof::judge_adder $levels $pairs]

        # request DATA
        set phase request
        afra_network::set_level KI 1
        afra_network::fire all $watch

        # NULL to DATA
        set phase data
        set start [afra_network::state]
        set arrivals {}
        foreach pair [adder_inputs] {
            foreach net $pair {
                if {[dict get $levels $net]} {
                    lappend arrivals $net 1
                }
            }
        }
        set order [shuffle [lmap {net level} $arrivals {list $net $level}]]
        set before [high_gates]
        foreach item $order {
            afra_network::set_level {*}$item
            partial_fire $watch
        }
        afra_network::fire all $watch
        foreach pair [adder_outputs] {
            foreach net $pair {
                if {[afra_network::level $net] != [dict get $levels $net]} {
                    fail "$net is [afra_network::level $net] after the DATA wavefront"
                }
            }
        }
        set data_state [afra_network::state]
        set moved [lmap gate [high_gates] {expr {$gate in $before ? [continue] : $gate}}]

        # hold DATA while KI falls
        set phase hold
        afra_network::set_level KI 0
        afra_network::fire all $watch
        set held_state [afra_network::state]

        # DATA to NULL
        set phase null
        foreach item [shuffle [lmap {net level} $arrivals {list $net 0}]] {
            afra_network::set_level {*}$item
            partial_fire $watch
        }
        afra_network::fire all $watch
        set left [high_gates]
        if {[llength $left]} {
            fail "[join $left {, }] still high after the NULL wavefront"
        }
        set null_state [afra_network::state]

        # observability of every gate that moved
        if {$observe} {
            set phase observe
            foreach gate $moved {
                if {[dict exists $pairs $afra_network::output($gate)] && ![string match fa* $afra_network::output($gate)]} continue
                incr observed
                afra_network::set_level KI 1
                if {[completes_without $gate $arrivals $start 1]} {
                    fail "the outputs complete with $gate held at NULL, so its rise is not observed"
                }
                afra_network::set_level KI 0
                if {[completes_without $gate [concat {*}[lmap {net level} $arrivals {list $net 0}]] $held_state 0]} {
                    fail "the outputs return to NULL with $gate held at DATA, so its fall is not observed"
                }
                foreach {net level} $arrivals {
                    afra_network::set_level $net 0
                }
            }
            afra_network::restore $null_state
            afra_network::set_level KI 0
        }

        # NULL latency in gate levels from this DATA, with RST raised
        afra_network::restore $data_state
        afra_network::set_level KI 1
        foreach {net level} $arrivals {
            afra_network::set_level $net 0
        }
        afra_network::set_level RST 1
        set levels_needed [afra_network::levels]
        if {$levels_needed > $depth} {
            set depth $levels_needed
            set deepest 0
        }
        if {$levels_needed == $depth} {
            incr deepest
        }
        if {[llength [high_gates]]} {
            fail "[join [high_gates] {, }] still high after NULL and RST"
        }
        afra_network::set_level RST 0
        afra_network::set_level KI 0
        afra_network::fire all ""
        afra_network::restore $null_state
    }
    return [dict create wavefronts 512 firings $judged observed $observed depth $depth deepest $deepest]
}

# Registers free to set when RST is released one gate level before
# NULL has passed, from 15 + 0 + 1 with KI high
proc afra_proof::early_release {network} {
    afra_network::load $network
    afra_network::seed 1
    set levels [adder_levels 15 0 1]
    afra_network::set_level KI 1
    dict for {net level} $levels {
        if {[regexp {^(X|Y|CI)} $net] && $level} {
            afra_network::set_level $net 1
        }
    }
    afra_network::fire all ""
    set data_state [afra_network::state]
    dict for {net level} $levels {
        if {[regexp {^(X|Y|CI)} $net]} {
            afra_network::set_level $net 0
        }
    }
    afra_network::set_level RST 1
    set depth [afra_network::levels]
    afra_network::restore $data_state
    afra_network::levels [expr {$depth - 1}] 1
    afra_network::set_level RST 0
    set ready {}
    foreach {gate next} [afra_network::excited_gates] {
        if {$next == 1 && [lsearch -exact -index 0 [adder_outputs] $afra_network::output($gate)] >= 0
            || $next == 1 && [lsearch -exact -index 1 [adder_outputs] $afra_network::output($gate)] >= 0} {
            lappend ready $afra_network::output($gate)
        }
    }
    return [list $depth $ready]
}

# Canonical text of the logic that drives a net, with inverter pairs
# taken out, so that two netlists compare by structure, not by names
proc afra_proof::canonical {network mapping net {memo_name memo}} {
    upvar $memo_name memo
    if {[info exists memo($net)]} {
        return $memo($net)
    }
    set driver ""
    dict for {gate entry} $network {
        if {[dict get $entry output] eq $net} {
            set driver $entry
            break
        }
    }
    if {$driver eq ""} {
        set memo($net) $net
        return $net
    }
    if {[dict get $driver kind] eq "inverter"} {
        set inner [lindex [dict get $driver inputs] 0]
        set inner_text [canonical $network $mapping $inner memo]
        if {[regexp {^INV\((.*)\)$} $inner_text -> twice]} {
            set memo($net) $twice
        } else {
            set memo($net) "INV($inner_text)"
        }
        return $memo($net)
    }
    set threshold [dict get $driver threshold]
    set weights [dict get $driver weights]
    set name [afra_mapping::gate_named $mapping $threshold $weights]
    if {$name eq ""} {
        set name "TH$threshold/[join $weights ,]"
    }
    set parts [lmap input [dict get $driver inputs] {canonical $network $mapping $input memo}]
    set text "$name\([join $parts ,]"
    if {[dict get $driver reset] ne ""} {
        append text ";reset [canonical $network $mapping [dict get $driver reset] memo]"
    }
    append text ")"
    set memo($net) $text
    return $text
}

# Compare a netlist with the proven network rail by rail
proc afra_proof::compare {netlist network mapping} {
    set gates [dict get $netlist gates]
    set expected_ports {}
    foreach pair [concat [adder_inputs] [adder_outputs]] {
        lappend expected_ports {*}$pair
    }
    lappend expected_ports KI RST
    set ports [lsearch -all -inline -not -regexp [dict get $netlist ports] {^(VDD|VSS)$}]
    set missing [lmap port $expected_ports {expr {$port in $ports ? [continue] : $port}}]
    set extra [lmap port $ports {expr {$port in $expected_ports ? [continue] : $port}}]
    if {[llength $missing]} {
        fail "the netlist has no port [join $missing {, }]"
    }
    if {[llength $extra]} {
        fail "the netlist has ports [join $extra {, }] that the adder does not"
    }
    set used {}
    foreach pair [adder_outputs] {
        foreach net $pair {
            set built [canonical $gates $mapping $net netlist_memo]
            set proven [canonical $network $mapping $net proof_memo]
            if {$built ne $proven} {
                fail "rail $net is $built in the netlist, but the proven mapping gives $proven"
            }
        }
    }

    # gates that reach no output
    set reached [array names netlist_memo]
    dict for {gate entry} $gates {
        if {[dict get $entry output] ni $reached} {
            fail "instance $gate ([dict get $entry cell]) drives [dict get $entry output], which reaches no output"
        }
    }
}

# Netlist gates in the network form, without their cell names
proc afra_proof::netlist_network {netlist} {
    set network [dict create]
    dict for {gate entry} [dict get $netlist gates] {
        dict unset entry cell
        dict set network $gate $entry
    }
    return $network
}

proc afra_proof::report {label} {
    variable failures
    variable shown
    set total [failure_count]
    if {!$total} {
        puts "  $label: no failure"
        return 0
    }
    puts "  $label: $total failures of [dict size $failures] kinds"
    set count 0
    dict for {key entry} $failures {
        if {[incr count] > $shown} break
        puts "    [dict get $entry first] ([dict get $entry count] times)"
    }
    return $total
}

proc afra_proof::main {arguments} {
    variable failures
    global proof_root
    if {[llength $arguments] < 1} {
        puts stderr "usage: tclsh proof/prove.tcl MAPPING \[NETLIST ...\]"
        exit 2
    }
    set netlists [lassign $arguments mapping_path]
    set started [clock milliseconds]
    if {[catch {afra_mapping::read $mapping_path} mapping]} {
        puts stderr "proof: $mapping"
        exit 2
    }
    set read {}
    foreach path $netlists {
        set top [file rootname [file tail $path]]
        if {[catch {afra_netlist::read $path $top $proof_root} netlist]} {
            puts stderr "proof: $netlist"
            exit 2
        }
        lappend read $path $netlist
    }
    set total 0

    puts "proof: one full adder from [file tail $mapping_path], every input sequence"
    clear
    set figures [full_adder $mapping]
    puts "  [dict get $figures walks] walks, [dict get $figures states] states, [dict get $figures firings] firings judged, [dict get $figures starts] reset states"
    incr total [report "full adder"]

    puts "proof: 4-bit adder, 512 DATA wavefronts with NULL between"
    clear
    set network [adder_network $mapping]
    set figures [adder $network]
    puts "  [dict get $figures firings] firings judged, [dict get $figures observed] gates held back"
    puts "  NULL passes the adder in at most [dict get $figures depth] gate levels, reached in [dict get $figures deepest] of 512 wavefronts"
    lassign [early_release $network] depth registers
    if {[llength $registers]} {
        puts "  RST released one level early after 15 + 0 + 1 leaves [join $registers {, }] free to set"
    } else {
        puts "  RST released one level early after 15 + 0 + 1 leaves no register free to set"
    }
    incr total [report "4-bit adder"]

    foreach {path netlist} $read {
        puts "proof: netlist [file tail $path] against the proven mapping"
        clear
        compare $netlist $network $mapping
        set figures [adder [netlist_network $netlist] 0]
        puts "  [dict size [dict get $netlist gates]] gates, [dict get $figures firings] firings judged"
        incr total [report [file tail $path]]
    }

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$total} {
        puts "PROOF FAIL: $total failures in [format %.1f $seconds] s"
        exit 1
    }
    puts "PROOF PASS in [format %.1f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    afra_proof::main $argv
}
