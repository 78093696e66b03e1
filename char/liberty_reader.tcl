# Liberty reader

namespace eval afra_lib {
    namespace export slurp number numbers read_liberty children item attribute needed \
        scale library table position table_value leakage_states leakage_peak

    # tokens of the file being read, with their lines
    variable tokens {}
    variable lines {}
    variable position 0
    variable source ""
}

proc afra_lib::slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# A number in the Liberty's plain notation; where may be empty
proc afra_lib::number {value where} {
    set value [string trim $value]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "[expr {$where eq "" ? "" : "$where: "}]'$value' is not a number"
    }
    scan $value %g result
    return $result
}

# Whole file as a tree of groups, attributes and complex attributes
proc afra_lib::read_liberty {path} {
    variable tokens
    variable lines
    variable position
    variable source
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    set text [string map [list \r ""] [slurp $path]]

    # Blank comments, keeping their line breaks
    while {[set start [string first /* $text]] >= 0} {
        set end [string first */ $text [expr {$start + 2}]]
        if {$end < 0} {
            set line [expr {[regexp -all {\n} [string range $text 0 $start]] + 1}]
            error "$path line $line: a comment is never closed"
        }
        set comment [string range $text $start [expr {$end + 1}]]
        set text [string replace $text $start [expr {$end + 1}] [regsub -all {[^\n]} $comment " "]]
    }

    # Join continued lines
    set text [string map [list "\\\n" " \n"] $text]

    # Split into tokens, each with its line
    set tokens {}
    set lines {}
    set line 1
    set last 0
    foreach span [regexp -all -inline -indices {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,"]} $text] {
        lassign $span first end
        incr line [regexp -all {\n} [string range $text $last [expr {$first - 1}]]]
        set last $first
        set token [string range $text $first $end]
        if {$token eq "\""} {
            error "$path line $line: a string is never closed"
        }
        lappend tokens $token
        lappend lines $line
    }

    set source $path
    set position 0
    set items [parse_items "" 0]
    set libraries {}
    foreach item $items {
        if {[dict get $item kind] ne "group" || [dict get $item name] ne "library"} {
            error "$path line [dict get $item line]: [dict get $item name] stands outside the library group"
        }
        lappend libraries $item
    }
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, not one"
    }
    return [lindex $libraries 0]
}

proc afra_lib::next_token {} {
    variable tokens
    variable position
    variable source
    if {$position >= [llength $tokens]} {
        error "$source: the file ends inside a statement"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc afra_lib::token_line {} {
    variable lines
    variable position
    return [lindex $lines $position]
}

proc afra_lib::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Statements up to the brace that closes a group
proc afra_lib::parse_items {group line} {
    variable tokens
    variable position
    variable source
    set items {}
    while {1} {
        if {$position >= [llength $tokens]} {
            if {$group eq ""} {
                return $items
            }
            error "$source: the file ends inside group $group, opened on line $line"
        }
        if {[lindex $tokens $position] eq "\}"} {
            if {$group eq ""} {
                error "$source line [token_line]: '\}' closes no group"
            }
            incr position
            return $items
        }
        lappend items [parse_statement]
    }
}

# One attribute, complex attribute or group
proc afra_lib::parse_statement {} {
    variable source
    set line [token_line]
    set name [next_token]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$source line $line: '$name' does not begin a statement"
    }
    set token [next_token]
    if {$token eq ":"} {
        set value [next_token]
        if {$value in {; ( ) \{ \} : ,}} {
            error "$source line $line: $name has no value"
        }
        if {[next_token] ne ";"} {
            error "$source line $line: $name : $value is not closed by ';'"
        }
        return [dict create kind attribute name $name value [unquote $value] line $line]
    }
    if {$token ne "("} {
        error "$source line $line: $name is followed by '$token', not ':' or '('"
    }
    set arguments {}
    while {[set token [next_token]] ne ")"} {
        if {$token eq ","} continue
        if {$token in {( \{ \} : ;}} {
            error "$source line $line: '$token' inside the brackets of $name"
        }
        lappend arguments [unquote $token]
    }
    set token [next_token]
    if {$token eq "\{"} {
        set items [parse_items $name $line]
        return [dict create kind group name $name arguments $arguments items $items line $line]
    }
    if {$token ne ";"} {
        error "$source line $line: $name (...) is followed by '$token', not '\{' or ';'"
    }
    return [dict create kind complex name $name arguments $arguments line $line]
}

proc afra_lib::children {node name} {
    set found {}
    foreach item [dict get $node items] {
        if {[dict get $item kind] eq "group" && [dict get $item name] eq $name} {
            lappend found $item
        }
    }
    return $found
}

# First item of a kind and name, or an empty string
proc afra_lib::item {node kind name} {
    foreach item [dict get $node items] {
        if {[dict get $item kind] eq $kind && [dict get $item name] eq $name} {
            return $item
        }
    }
    return ""
}

proc afra_lib::attribute {node name} {
    set item [item $node attribute $name]
    if {$item eq ""} {
        return ""
    }
    return [dict get $item value]
}

proc afra_lib::needed {node name where} {
    set item [item $node attribute $name]
    if {$item eq ""} {
        error "$where: no $name"
    }
    return [dict get $item value]
}

proc afra_lib::numbers {text where} {
    set values {}
    foreach field [split $text ,] {
        lappend values [number $field $where]
    }
    return $values
}

# Size of one Liberty unit in SI units, from text such as 1ns or 1pf
proc afra_lib::scale {text base where} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp {^([0-9.]*)\s*([fpnum]?)([A-Za-z]+)$} [string trim $text] -> count prefix unit]
            || ![string equal -nocase $unit $base]} {
        error "$where: '$text' is not a unit of [dict get {s time V voltage F capacitance W power} $base]"
    }
    if {$count eq ""} {
        set count 1
    }
    return [expr {[number $count $where] * [dict get $prefixes $prefix]}]
}

# Units, templates, conditions and cells of a Liberty file
proc afra_lib::library {path} {
    set root [read_liberty $path]
    set where "$path line [dict get $root line]: library header"

    # Read the units
    set units [dict create]
    dict set units time [scale [needed $root time_unit $where] s "$where, time_unit"]
    dict set units voltage [scale [needed $root voltage_unit $where] V "$where, voltage_unit"]
    dict set units power [scale [needed $root leakage_power_unit $where] W "$where, leakage_power_unit"]
    set load_unit [item $root complex capacitive_load_unit]
    if {$load_unit eq "" || [llength [dict get $load_unit arguments]] != 2} {
        error "$where: no capacitive_load_unit (COUNT, UNIT)"
    }
    dict set units capacitance [scale [join [dict get $load_unit arguments] ""] F "$where, capacitive_load_unit"]

    # Internal power tables hold energy in voltage_unit times capacitive_load_unit
    dict set units energy [expr {[dict get $units voltage] * [dict get $units capacitance]}]

    # Read the measurement thresholds
    set thresholds [dict create]
    foreach {key rise fall} {
        delay input_threshold_pct_rise input_threshold_pct_fall
        output output_threshold_pct_rise output_threshold_pct_fall
        lower slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        upper slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    } {
        set rising [number [needed $root $rise $where] "$where, $rise"]
        set falling [number [needed $root $fall $where] "$where, $fall"]
        if {$rising != $falling} {
            error "$where: $rise is $rising but $fall is $falling, and the readers take one threshold for both edges"
        }
        dict set thresholds $key $rising
    }
    if {[dict get $thresholds delay] != [dict get $thresholds output]} {
        error "$where: the input and output delay thresholds differ"
    }

    # Collect the table templates
    set templates [dict create]
    foreach type {lu_table_template power_lut_template} {
        foreach group [children $root $type] {
            set name [lindex [dict get $group arguments] 0]
            set template [dict create line [dict get $group line]]
            foreach axis {1 2} {
                dict set template variable_$axis [attribute $group variable_$axis]
                set index [item $group complex index_$axis]
                dict set template index_$axis [expr {$index eq "" ? "" : [dict get $index arguments]}]
            }
            dict set templates $name $template
        }
    }

    set cells [dict create]
    foreach group [children $root cell] {
        set name [lindex [dict get $group arguments] 0]
        if {[dict exists $cells $name]} {
            error "$path line [dict get $group line]: cell $name appears twice"
        }
        dict set cells $name $group
    }

    return [dict create path $path units $units thresholds $thresholds templates $templates cells $cells \
        voltage [number [needed $root nom_voltage $where] "$where, nom_voltage"] \
        temperature [number [needed $root nom_temperature $where] "$where, nom_temperature"]]
}

# Index points, rows and axis variables of a two-axis table
proc afra_lib::table {library node context} {
    set where "[dict get $library path] line [dict get $node line]: $context, [dict get $node name]"
    set template [lindex [dict get $node arguments] 0]
    if {![dict exists $library templates $template]} {
        error "$where: no template $template in the library"
    }
    set shape [dict get $library templates $template]
    set table [dict create variables {}]
    foreach axis {1 2} {
        set variable [dict get $shape variable_$axis]
        if {$variable eq ""} {
            error "$where: template $template has no variable_$axis"
        }
        dict lappend table variables $variable
        set own [item $node complex index_$axis]
        set index [expr {$own eq "" ? [dict get $shape index_$axis] : [dict get $own arguments]}]
        if {[llength $index] != 1} {
            error "$where: no index_$axis"
        }
        dict set table index_$axis [numbers [lindex $index 0] "$where, index_$axis"]
    }
    set values [item $node complex values]
    if {$values eq ""} {
        error "$where: no values"
    }
    set rows {}
    foreach row [dict get $values arguments] {
        lappend rows [numbers $row "$where, values"]
    }
    set count [llength [dict get $table index_2]]
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        error "$where: [llength $rows] rows for [llength [dict get $table index_1]] index points"
    }
    foreach row $rows {
        if {[llength $row] != $count} {
            error "$where: a row of [llength $row] values for $count index points"
        }
    }
    dict set table rows $rows
    return $table
}

proc afra_lib::position {points target where what shown} {
    set index 0
    foreach point $points {
        if {abs($point - $target) <= 1e-6 * abs($target)} {
            return $index
        }
        incr index
    }
    error "$where: the $what index ([join $points {, }]) has no point at $shown"
}

# Value of a delay, slew or energy table at an index point, in s and F
proc afra_lib::table_value {library node context slew load} {
    set table [table $library $node $context]
    set where "[dict get $library path] line [dict get $node line]: $context, [dict get $node name]"
    set quantities {}
    set positions {}
    foreach axis {1 2} variable [dict get $table variables] {
        switch -- $variable {
            input_net_transition - input_transition_time {
                lappend quantities slew
                lappend positions [position [dict get $table index_$axis] \
                    [expr {$slew / [dict get $library units time]}] $where "input slew" \
                    "[format %.1f [expr {$slew * 1e12}]] ps"]
            }
            total_output_net_capacitance {
                lappend quantities load
                lappend positions [position [dict get $table index_$axis] \
                    [expr {$load / [dict get $library units capacitance]}] $where load \
                    "[format %.1f [expr {$load * 1e15}]] fF"]
            }
            default {
                error "$where: axis $variable is neither input slew nor load"
            }
        }
    }
    if {[lsort $quantities] ne {load slew}} {
        error "$where: the axes are [join [dict get $table variables] { and }], not input slew and load"
    }
    lassign $positions row column
    return [lindex [dict get $table rows] $row $column]
}

# Leakage of every state of a cell, as {watts when} pairs
proc afra_lib::leakage_states {library cell} {
    set path [dict get $library path]
    if {![dict exists $library cells $cell]} {
        error "$path holds no cell $cell"
    }
    set states {}
    foreach group [children [dict get $library cells $cell] leakage_power] {
        set where "$path line [dict get $group line]: $cell leakage_power"
        lappend states [list [expr {[number [needed $group value $where] "$where, value"] * [dict get $library units power]}] \
            [needed $group when $where]]
    }
    if {![llength $states]} {
        error "$path: cell $cell has no leakage_power states"
    }
    return $states
}

# Highest leakage state of {value when} pairs, the first of equals
proc afra_lib::leakage_peak {states} {
    set peak ""
    foreach state $states {
        if {$peak eq "" || [lindex $state 0] > [lindex $peak 0]} {
            set peak $state
        }
    }
    if {$peak eq ""} {
        error "no leakage states"
    }
    return $peak
}
