# Full adder mapping reader

namespace eval afra_mapping {
    variable inputs {X0 X1 Y0 Y1 CI0 CI1}
    variable rails {CO0 CO1 S0 S1}
}

# Read a mapping file into a dict of gates and rails
#
# A rail that the file leaves out is not an error here: the proof finds
# it as a rail that never asserts, and the generator refuses it.
proc afra_mapping::read {path} {
    variable inputs
    variable rails
    if {![file exists $path]} {
        error "no mapping file $path"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan

    # collect gate and rail lines
    set gates [dict create]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            gate {
                if {[llength $words] < 4} {
                    error "$path line $number: a gate needs a name, a threshold and at least one weight: '$line'"
                }
                lassign $words keyword name threshold
                set weights [lrange $words 3 end]
                foreach number_word [concat [list $threshold] $weights] {
                    if {![string is integer -strict $number_word] || $number_word < 1} {
                        error "$path line $number: '$number_word' is not a whole number above 0 in gate $name"
                    }
                }
                if {$threshold > [tcl::mathop::+ {*}$weights]} {
                    error "$path line $number: gate $name has threshold $threshold above its weights' sum"
                }
                if {[dict exists $gates $name]} {
                    error "$path line $number: gate $name is defined twice"
                }
                dict set gates $name [dict create threshold $threshold weights $weights line $number]
            }
            rail {
                if {[llength $words] < 4} {
                    error "$path line $number: a rail needs a name, a gate and its inputs: '$line'"
                }
                lappend lines $number $words
            }
            default {
                error "$path line $number: '[lindex $words 0]' is neither gate nor rail"
            }
        }
    }

    # check each rail against the gates
    set mapping [dict create]
    foreach {number words} $lines {
        set rail_inputs [lassign $words keyword rail gate]
        if {$rail ni $rails} {
            error "$path line $number: rail '$rail' is not one of [join $rails {, }]"
        }
        if {[dict exists $mapping $rail]} {
            error "$path line $number: rail $rail is mapped twice"
        }
        if {![dict exists $gates $gate]} {
            error "$path line $number: rail $rail uses gate '$gate', which the file does not define"
        }
        set weights [dict get $gates $gate weights]
        if {[llength $rail_inputs] != [llength $weights]} {
            error "$path line $number: gate $gate takes [llength $weights] inputs, rail $rail gives [llength $rail_inputs]"
        }
        foreach input $rail_inputs {
            if {$input ni $inputs && $input ni {CO0 CO1}} {
                error "$path line $number: input '$input' of rail $rail is neither an adder input nor a carry rail"
            }
            if {$input eq $rail} {
                error "$path line $number: rail $rail takes itself as an input"
            }
        }
        if {[llength [lsort -unique $rail_inputs]] != [llength $rail_inputs]} {
            error "$path line $number: rail $rail takes one input twice"
        }
        dict set mapping $rail [dict create gate $gate inputs $rail_inputs \
            threshold [dict get $gates $gate threshold] weights $weights line $number]
    }
    if {![dict size $mapping]} {
        error "$path maps no rail"
    }
    return [dict create path $path gates $gates rails $mapping]
}

# Gate of one rail, or an error naming the rail
proc afra_mapping::rail {mapping rail} {
    if {![dict exists $mapping rails $rail]} {
        error "[dict get $mapping path] gives no gate for rail $rail"
    }
    return [dict get $mapping rails $rail]
}

# Name of the mapping's gate with this threshold and these weights
proc afra_mapping::gate_named {mapping threshold weights} {
    dict for {name gate} [dict get $mapping gates] {
        if {[dict get $gate threshold] == $threshold && [dict get $gate weights] eq $weights} {
            return $name
        }
    }
    return ""
}
