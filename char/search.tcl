# Limit search by bisection

namespace eval afra_search {}

# A search holds the last offset that works and the last that fails.
# side "below" means the cell works at offsets below the limit, "above"
# that it works at offsets above it.
proc afra_search::start {low high side} {
    if {!($low < $high)} {
        error "search range $low to $high is empty"
    }
    if {$side ni {below above}} {
        error "search side must be below or above, not $side"
    }
    return [dict create low $low high $high side $side phase ends]
}

# Offsets to try next: both ends first, then the middle
proc afra_search::trials {search} {
    if {[dict get $search phase] eq "ends"} {
        return [list [dict get $search low] [dict get $search high]]
    }
    return [list [expr {([dict get $search works] + [dict get $search fails]) / 2.0}]]
}

# Take the outcomes of the trials, as 1 for works and 0 for fails
proc afra_search::update {search outcomes} {
    if {[dict get $search phase] eq "ends"} {
        lassign $outcomes at_low at_high
        set low [dict get $search low]
        set high [dict get $search high]
        if {[dict get $search side] eq "below"} {
            if {!$at_low || $at_high} {
                error "no limit inside the search range $low to $high (works at the low end: $at_low, at the high end: $at_high)"
            }
            dict set search works $low
            dict set search fails $high
        } else {
            if {$at_low || !$at_high} {
                error "no limit inside the search range $low to $high (works at the low end: $at_low, at the high end: $at_high)"
            }
            dict set search works $high
            dict set search fails $low
        }
        dict set search phase bisect
        return $search
    }
    set middle [lindex [trials $search] 0]
    if {[lindex $outcomes 0]} {
        dict set search works $middle
    } else {
        dict set search fails $middle
    }
    return $search
}

proc afra_search::done {search resolution} {
    if {[dict get $search phase] eq "ends"} {
        return 0
    }
    return [expr {abs([dict get $search works] - [dict get $search fails]) <= $resolution}]
}

# The limit on the side where the cell works
proc afra_search::limit {search} {
    if {[dict get $search phase] eq "ends"} {
        error "the search has not started"
    }
    return [dict get $search works]
}
