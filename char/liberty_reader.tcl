# Liberty reader

namespace eval afra_lib {
    namespace export slurp number numbers read_liberty children item attribute needed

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
