# Cell logic models

namespace eval afra_model {
    variable cells {
        afra_fill_1 {
            kind physical
            inputs {}
        }
        afra_fill_2 {
            kind physical
            inputs {}
        }
        afra_inv_1 {
            kind inverter
            inputs {A}
            output Z
        }
        afra_tap {
            kind physical
            inputs {}
        }
        afra_th22n_1 {
            kind threshold
            inputs {A B}
            weights {1 1}
            threshold 2
            reset RST
            output Z
            state_node X
        }
        afra_th23s_1 {
            kind threshold
            inputs {A B C}
            weights {1 1 1}
            threshold 2
            output Z
            state_node X
        }
        afra_th34w2s_1 {
            kind threshold
            inputs {A B C D}
            weights {2 1 1 1}
            threshold 3
            output Z
            state_node X
        }
        afra_th23ss_1 {
            kind threshold
            inputs {A B C}
            weights {1 1 1}
            threshold 2
            output Z
            state_node X
        }
        afra_th34w2ss_1 {
            kind threshold
            inputs {A B C D}
            weights {2 1 1 1}
            threshold 3
            output Z
            state_node X
        }
    }
}

proc afra_model::names {} {
    variable cells
    return [dict keys $cells]
}

proc afra_model::get {cell {key ""}} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no logic model for cell $cell"
    }
    set model [dict get $cells $cell]
    if {$key eq ""} {
        return $model
    }
    if {[dict exists $model $key]} {
        return [dict get $model $key]
    }
    return ""
}

# Every input pin, the reset last
proc afra_model::pins {cell} {
    set pins [get $cell inputs]
    set reset [get $cell reset]
    if {$reset ne ""} {
        lappend pins $reset
    }
    return $pins
}

# Every vector over the given pins, as dicts of pin to 0 or 1
proc afra_model::vectors {pins} {
    set result {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set vector [lindex $pins $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $vector
    }
    return $result
}

# What a vector does to the state: set, clear or hold
proc afra_model::action {cell vector} {
    set kind [get $cell kind]
    switch -- $kind {
        inverter {
            return [expr {[dict get $vector A] ? "clear" : "set"}]
        }
        threshold {
            set reset [get $cell reset]
            if {$reset ne "" && [dict get $vector $reset]} {
                return clear
            }
            set sum 0
            set any 0
            foreach pin [get $cell inputs] weight [get $cell weights] {
                if {[dict get $vector $pin]} {
                    incr sum $weight
                    set any 1
                }
            }
            if {$sum >= [get $cell threshold]} {
                return set
            }
            return [expr {$any ? "hold" : "clear"}]
        }
        default {
            error "cell $cell of kind $kind has no logic"
        }
    }
}

# Next value of Z from a vector and the present value
proc afra_model::next {cell vector state} {
    switch -- [action $cell $vector] {
        set {return 1}
        clear {return 0}
        hold {return $state}
    }
}

# States of Z that a vector can hold after some input sequence
proc afra_model::reachable {cell vector} {
    switch -- [action $cell $vector] {
        set {return {1}}
        clear {return {0}}
        hold {return {0 1}}
    }
}

# Side states under which an edge of pin moves Z to value, as dicts
# over the other pins; Z starts at the other value, which must be
# reachable before the edge
proc afra_model::side_states {cell pin edge} {
    set pins [pins $cell]
    set others [lsearch -all -inline -exact -not $pins $pin]
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set result {}
    foreach side [vectors $others] {
        set old [dict merge $side [dict create $pin $before]]
        set new [dict merge $side [dict create $pin [expr {1 - $before}]]]
        foreach from [reachable $cell $old] {
            set to [next $cell $new $from]
            if {$to != $from} {
                lappend result [list $side $from $to]
            }
        }
    }
    return $result
}

# Statetable rows in input pin order: {values next} with next H, L or N
proc afra_model::statetable {cell} {
    set rows {}
    foreach vector [vectors [pins $cell]] {
        set values {}
        foreach pin [pins $cell] {
            lappend values [expr {[dict get $vector $pin] ? "H" : "L"}]
        }
        switch -- [action $cell $vector] {
            set {set next H}
            clear {set next L}
            hold {set next N}
        }
        lappend rows [list $values $next]
    }
    return $rows
}

# Statetable rows merged where one input does not matter, with - for
# that input; rows may overlap but never disagree
proc afra_model::merged_statetable {cell} {
    set rows [statetable $cell]
    set changed 1
    while {$changed} {
        set changed 0
        foreach one $rows {
            foreach other $rows {
                lassign $one values next
                lassign $other other_values other_next
                if {$next ne $other_next} continue
                set differ {}
                foreach a $values b $other_values position [lsearch -all $values *] {
                    if {$a ne $b} {
                        lappend differ $position
                    }
                }
                if {[llength $differ] != 1} continue
                set position [lindex $differ 0]
                if {"-" in [list [lindex $values $position] [lindex $other_values $position]]} continue
                set merged [list [lreplace $values $position $position -] $next]
                if {$merged ni $rows} {
                    lappend rows $merged
                    set changed 1
                }
            }
        }
    }

    # keep the rows that no wider row covers
    set kept {}
    foreach row $rows {
        set covered 0
        foreach other $rows {
            if {$other ne $row && [covers $other $row]} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            lappend kept $row
        }
    }
    return $kept
}

proc afra_model::covers {wide narrow} {
    lassign $wide wide_values wide_next
    lassign $narrow narrow_values narrow_next
    if {$wide_next ne $narrow_next} {
        return 0
    }
    foreach a $wide_values b $narrow_values {
        if {$a ne "-" && $a ne $b} {
            return 0
        }
    }
    return 1
}

# A state as a Liberty condition, such as A&!B&Z
proc afra_model::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Every state that a cell can rest in, as dicts of pins and Z
proc afra_model::states {cell} {
    set result {}
    foreach vector [vectors [pins $cell]] {
        foreach z [reachable $cell $vector] {
            lappend result [dict merge $vector [dict create [get $cell output] $z]]
        }
    }
    return $result
}
