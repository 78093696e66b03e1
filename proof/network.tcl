# Threshold gate networks with hysteresis

namespace eval afra_network {
    variable gates {}
    variable kind
    variable threshold
    variable weights
    variable inputs
    variable output
    variable reset
    variable fanout
    variable driver
    variable value
    variable seed 1
}

# Make a network the one that the procedures below simulate
#
# A network is a dict of gate name to a dict of kind (threshold or
# inverter), threshold, weights, inputs, output and reset (a net or "").
proc afra_network::load {network} {
    variable gates; variable kind; variable threshold; variable weights
    variable inputs; variable output; variable reset; variable fanout
    variable driver; variable value
    foreach name {kind threshold weights inputs output reset fanout driver value} {
        array unset $name
    }
    set gates [lsort [dict keys $network]]
    foreach gate $gates {
        set entry [dict get $network $gate]
        set kind($gate) [dict get $entry kind]
        set inputs($gate) [dict get $entry inputs]
        set output($gate) [dict get $entry output]
        set reset($gate) [dict get $entry reset]
        if {$kind($gate) eq "threshold"} {
            set threshold($gate) [dict get $entry threshold]
            set weights($gate) [dict get $entry weights]
        } elseif {$kind($gate) ne "inverter"} {
            error "gate $gate is of kind $kind($gate), neither threshold nor inverter"
        }
        if {[info exists driver($output($gate))]} {
            error "net $output($gate) is driven by both $driver($output($gate)) and $gate"
        }
        set driver($output($gate)) $gate
        foreach net [concat $inputs($gate) [list $reset($gate)]] {
            if {$net ne ""} {
                lappend fanout($net) $gate
            }
        }
    }
    foreach gate $gates {
        set value($output($gate)) 0
        foreach net [concat $inputs($gate) [list $reset($gate)]] {
            if {$net ne "" && ![info exists value($net)]} {
                set value($net) 0
            }
        }
    }
}

# Level of a net; an undriven net that no input sets stays low
proc afra_network::level {net} {
    variable value
    if {![info exists value($net)]} {
        return 0
    }
    return $value($net)
}

proc afra_network::set_level {net level} {
    variable value
    set value($net) $level
}

# Levels of every gate output, in gate order
proc afra_network::state {} {
    variable gates; variable output; variable value
    set result {}
    foreach gate $gates {
        lappend result $value($output($gate))
    }
    return $result
}

proc afra_network::restore {state} {
    variable gates; variable output; variable value
    foreach gate $gates level $state {
        set value($output($gate)) $level
    }
}

# Level a gate's output is heading for, or "" where it rests
proc afra_network::excited {gate} {
    variable kind; variable threshold; variable weights; variable inputs
    variable output; variable reset; variable value
    set now $value($output($gate))
    if {$kind($gate) eq "inverter"} {
        set next [expr {!$value([lindex $inputs($gate) 0])}]
        return [expr {$next == $now ? "" : $next}]
    }
    if {$reset($gate) ne "" && $value($reset($gate))} {
        return [expr {$now ? 0 : ""}]
    }
    set sum 0
    set any 0
    foreach net $inputs($gate) weight $weights($gate) {
        if {$value($net)} {
            incr sum $weight
            set any 1
        }
    }
    if {!$now && $sum >= $threshold($gate)} {
        return 1
    }
    if {$now && !$any} {
        return 0
    }
    return ""
}

# Every excited gate, as a list of gate and level
proc afra_network::excited_gates {{frozen {}}} {
    variable gates
    set result {}
    foreach gate $gates {
        if {$gate in $frozen} continue
        set next [excited $gate]
        if {$next ne ""} {
            lappend result $gate $next
        }
    }
    return $result
}

# Fixed seed of the firing order
proc afra_network::seed {number} {
    variable seed
    set seed $number
}

# Next number of a linear congruential sequence, below a bound
proc afra_network::random {bound} {
    variable seed
    set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
    return [expr {($seed >> 8) % $bound}]
}

# Fire excited gates one at a time in a seeded order
#
# Stops after `count` firings, or once nothing is excited when count is
# "all". Calls `watch gate net level` after every firing. A network that
# still fires after `limit` firings is an error, because a
# network of monotonic gates settles in fewer.
proc afra_network::fire {count watch {frozen {}} {limit 10000}} {
    variable gates; variable output; variable fanout; variable value
    set pending [dict create]
    foreach gate $gates {
        if {$gate ni $frozen} {
            dict set pending $gate 1
        }
    }
    set excited [dict create]
    set fired 0
    while {$count eq "all" || $fired < $count} {

        # refresh the gates whose inputs moved
        dict for {gate flag} $pending {
            set next [excited $gate]
            if {$next eq ""} {
                dict unset excited $gate
            } else {
                dict set excited $gate $next
            }
        }
        set pending [dict create]
        if {![dict size $excited]} break
        if {$fired >= $limit} {
            error "the network still fires after $limit firings"
        }

        # fire one
        set names [dict keys $excited]
        set gate [lindex $names [random [llength $names]]]
        set net $output($gate)
        set value($net) [dict get $excited $gate]
        dict unset excited $gate
        incr fired
        dict set pending $gate 1
        if {[info exists fanout($net)]} {
            foreach next $fanout($net) {
                if {$next ni $frozen} {
                    dict set pending $next 1
                }
            }
        }
        if {$watch ne ""} {
            {*}$watch $gate $net $value($net)
        }
    }
    return $fired
}

# Fire every excited gate at once until nothing is excited, or for at
# most `limit` levels where `stop` is set; the count of levels is the
# logic depth that a wavefront passes
proc afra_network::levels {{limit 1000} {stop 0}} {
    variable output; variable value
    set depth 0
    while {[llength [set moves [excited_gates]]]} {
        if {$depth >= $limit} {
            if {$stop} {
                return $depth
            }
            error "the network still moves after $limit levels"
        }
        foreach {gate next} $moves {
            set value($output($gate)) $next
        }
        incr depth
    }
    return $depth
}

# Every state reachable by firing gates one at a time, from each state
# given, with the inputs held; `watch gate net level` judges each firing
proc afra_network::explore {states watch} {
    variable output
    set seen [dict create]
    set queue {}
    foreach state $states {
        if {![dict exists $seen $state]} {
            dict set seen $state 1
            lappend queue $state
        }
    }
    set stable {}
    while {[llength $queue]} {
        set queue [lassign $queue state]
        restore $state
        set moves [excited_gates]
        if {![llength $moves]} {
            lappend stable $state
            continue
        }
        foreach {gate next} $moves {
            restore $state
            set_level $output($gate) $next
            if {$watch ne ""} {
                {*}$watch $gate $output($gate) $next
            }
            set after [state]
            if {![dict exists $seen $after]} {
                dict set seen $after 1
                lappend queue $after
            }
        }
    }
    return [list [dict keys $seen] $stable]
}
