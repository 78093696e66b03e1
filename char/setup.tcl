# Characterisation set-up: corners and index points

namespace eval afra_setup {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Input slews (20 to 80%) and loads on the kit's index, in ns and pF
proc afra_setup::slews {} {
    return {0.0186 0.0966 0.3294 1.263 2.5074}
}

proc afra_setup::loads {} {
    return {0.001 0.0234 0.0648 0.18 0.3}
}

# Constrained and related slews of the recovery and removal tables
proc afra_setup::constraint_slews {} {
    return {0.0186 0.3294 2.5074}
}

# Point of the side-state pick, in ns and pF
proc afra_setup::pick_point {} {
    return {0.0966 0.0234}
}

# Corners from the specification's [[corner]] entries
proc afra_setup::corners {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff afra.limits.toml]
    }
    if {![file exists $path]} {
        error "no specification file $path"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    set corners {}
    set inside 0
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners [checked_corner $current $path]
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} continue
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^lib\s*=\s*\[\s*"([^"]+)"\s*\]\s*(#.*)?$} $line -> value]} {
            dict set current lib $value
        } else {
            error "$path: unreadable line in a corner: $line"
        }
    }
    if {$inside} {
        lappend corners [checked_corner $current $path]
    }
    if {![llength $corners]} {
        error "$path holds no \[\[corner\]\]"
    }
    return $corners
}

proc afra_setup::checked_corner {corner path} {
    foreach key {name process vdd temp lib} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    return $corner
}

proc afra_setup::corner {name {path ""}} {
    foreach corner [corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner named $name in the specification"
}

# Library name from the Liberty file's name
proc afra_setup::library_name {corner} {
    return [file rootname [file tail [dict get $corner lib]]]
}
