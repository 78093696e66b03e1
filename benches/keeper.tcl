#!/usr/bin/env tclsh
# Keeper sizing bench

set keeper_dir [file dirname [file normalize [info script]]]
source [file join $keeper_dir .. char deck.tcl]
source [file join $keeper_dir .. char runner.tcl]

namespace eval afra_keeper {
    variable root [file dirname $::keeper_dir]

    # least ratio of a path's current to the keeper's
    variable least_ratio 3

    variable gates {
        afra_th23ss_1 {
            inputs {A B C}
            weights {1 1 1}
            threshold 2
        }
        afra_th34w2ss_1 {
            inputs {A B C D}
            weights {2 1 1 1}
            threshold 3
        }
    }

    variable corners {
        tt_1p20V_125C tt_1p20V_m40C ss_1p08V_125C ss_1p08V_m40C sf_1p20V_m40C fs_1p20V_m40C
    }

    variable rows {}
    variable source_width 10
    variable usage "usage: tclsh benches/keeper.tcl run ?-corner NAME ...? OUT_DIR schematic|extracted|NETLIST CELL ...
  A corner NAME such as ss_1p08V_125C or tt_1p20V_m40C (-40 C) gives the process, supply and temperature.
  Without -corner the bench runs [join $corners {, }]."
}

# Corner from a name such as ss_1p08V_125C
proc afra_keeper::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_([0-9])p([0-9]+)V_(m?)([0-9]+)C$} $name -> process volts fraction minus degrees]} {
        error "corner $name is not of the form PROCESS_VpVVV_TEMPC, such as ss_1p08V_125C or tt_1p20V_m40C"
    }
    set temp [expr {$minus eq "m" ? -$degrees : $degrees}]
    return [dict create name $name process $process vdd $volts.$fraction temp $temp]
}

proc afra_keeper::gate {cell} {
    variable gates
    if {![dict exists $gates $cell]} {
        error "$cell is not one of the bench's semi-static gates ([join [dict keys $gates] {, }])"
    }
    return [dict get $gates $cell]
}

# Input sets that reach the threshold but fall short without any member,
# smallest first, each in pin order
proc afra_keeper::minimal_sets {inputs weights threshold} {
    set count [llength $inputs]
    set result {}
    for {set code 1} {$code < (1 << $count)} {incr code} {
        set members {}
        set sum 0
        set lightest Inf
        for {set bit 0} {$bit < $count} {incr bit} {
            if {($code >> ($count - 1 - $bit)) & 1} {
                lappend members [lindex $inputs $bit]
                set weight [lindex $weights $bit]
                incr sum $weight
                set lightest [expr {min($lightest, $weight)}]
            }
        }
        if {$sum >= $threshold && $sum - $lightest < $threshold} {
            lappend result $members
        }
    }
    return [lsort -command afra_keeper::compare_sets $result]
}

proc afra_keeper::compare_sets {one other} {
    set size [expr {[llength $one] - [llength $other]}]
    if {$size} {
        return $size
    }
    return [string compare $one $other]
}

# Operating points of one gate: dicts of name, kind (reset or set), role
# (path or keeper), the inputs held high and the level of Z
#
# The keeper's own current is taken with only the first input high, which
# turns the reset stack off and completes no set path.
proc afra_keeper::cases {cell} {
    set gate [gate $cell]
    set first [lindex [dict get $gate inputs] 0]
    if {[lindex [dict get $gate weights] 0] >= [dict get $gate threshold]} {
        error "$cell asserts on $first alone, which leaves no state to take the keeper's own current in"
    }
    set result {}
    lappend result [dict create name reset kind reset role path high {} z 1 about reset]
    lappend result [dict create name reset_keeper kind reset role keeper high [list $first] z 1 about reset]
    foreach members [minimal_sets [dict get $gate inputs] [dict get $gate weights] [dict get $gate threshold]] {
        set tag [join $members {}]
        lappend result [dict create name set_[string tolower $tag] kind set role path high $members z 0 \
            about "set $tag"]
    }
    lappend result [dict create name set_keeper kind set role keeper high [list $first] z 0 about set]
    return $result
}

proc afra_keeper::value_names {cell} {
    return [lmap case [cases $cell] {dict get $case name}]
}

# Netlist of a cell from the source word or a path
proc afra_keeper::netlist {source cell} {
    variable root
    switch -- $source {
        schematic {
            set path [file join $root cells $cell $cell.spice]
        }
        extracted {
            set path [file join $root build extracted $cell.spice]
            if {![file exists $path]} {
                error "no extracted netlist $path, which signoff extract signoff/afra.toml $cell writes"
            }
        }
        default {
            set path [file normalize $source]
        }
    }
    if {![file exists $path]} {
        error "no netlist $path for $cell (SOURCE is schematic, extracted or a netlist file)"
    }
    return $path
}

# Ports of the cell in the netlist's order, after checking that they are
# the gate's inputs, Z and the supplies and that the cell has a net x
proc afra_keeper::check_netlist {cell path} {
    set inputs [dict get [gate $cell] inputs]
    set ports [afra_deck::subckt_ports $cell $path]
    set wanted [concat $inputs Z VDD VSS]
    if {[lsort $ports] ne [lsort $wanted]} {
        error "$path: $cell has ports [join $ports { }], where the bench drives [join $wanted { }]"
    }

    # look for x among the device nodes of the subcircuit
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set inside 0
    set found 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside || [string match {\**} $line]} continue
        if {[regexp -nocase {^\.ends} $line]} break
        foreach node [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string equal -nocase $node x]} {
                set found 1
            }
        }
    }
    if {!$found} {
        error "$path: $cell has no net x, which the bench holds at VDD/2"
    }
    return $ports
}

# Deck of one gate at one corner: a copy of the gate for each case, with
# X held at VDD/2 and Z at its level before the flip
proc afra_keeper::deck {cell source path ports corner} {
    set vdd [dict get $corner vdd]
    set half [afra_deck::format_number [expr {$vdd / 2.0}]]
    set lines {}
    lappend lines "* keeper: $cell $source at [dict get $corner name]"
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".include $path"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vss vss 0 0"
    foreach case [cases $cell] {
        set name [dict get $case name]
        set nodes {}
        foreach port $ports {
            switch -- $port {
                Z {lappend nodes z_$name}
                VDD {lappend nodes vdd}
                VSS {lappend nodes vss}
                default {lappend nodes [expr {$port in [dict get $case high] ? "vdd" : "vss"}]}
            }
        }
        lappend lines "x_$name [join $nodes { }] $cell"
        lappend lines "vz_$name z_$name 0 [expr {[dict get $case z] ? $vdd : 0}]"
        lappend lines "vx_$name x_$name.x 0 $half"
    }
    lappend lines ".control"
    lappend lines "op"
    foreach case [cases $cell] {
        set name [dict get $case name]
        lappend lines "let i_$name = i(vx_$name)"
        lappend lines "echo \"afra value $name \$&i_$name\""
    }
    lappend lines ".endc"
    lappend lines ".end"
    return $lines
}

proc afra_keeper::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc afra_keeper::directions {kind} {
    if {$kind eq "reset"} {
        return "stack into X, keeper NMOS out of X"
    }
    return "path out of X, keeper PMOS into X"
}

# Path and keeper currents, both positive, from the X source's current in
# the fight and with the keeper alone
#
# ngspice counts the X source's current positive where it flows from X
# into the source, so a reset stack that wins shows a positive current and
# a set path a negative one.
proc afra_keeper::currents {kind fight alone} {
    foreach {label value} [list fight $fight "keeper alone" $alone] {
        if {![finite $value]} {
            error "the X source's current with the $label is '$value', not a finite number"
        }
    }
    switch -- $kind {
        reset {
            set keeper [expr {-$alone}]
            set path [expr {$fight - $alone}]
            set path_words "reset stack current into X"
            set keeper_words "keeper NMOS current out of X"
        }
        set {
            set keeper [expr {$alone}]
            set path [expr {$alone - $fight}]
            set path_words "set path current out of X"
            set keeper_words "keeper PMOS current into X"
        }
        default {
            error "a case of kind $kind is neither reset nor set"
        }
    }
    if {$keeper <= 0} {
        error "the $keeper_words is [format %.4g [expr {$keeper * 1e6}]] uA, wrongly signed"
    }
    if {$path <= 0} {
        error "the $path_words is [format %.4g [expr {$path * 1e6}]] uA, wrongly signed"
    }
    return [list $path $keeper [expr {$path / $keeper}]]
}

# Rows of one gate at one corner from the values of its run
proc afra_keeper::evaluate {cell source corner values} {
    set alone [dict create]
    foreach case [cases $cell] {
        if {[dict get $case role] eq "keeper"} {
            dict set alone [dict get $case kind] [dict get $values [dict get $case name]]
        }
    }
    set result {}
    foreach case [cases $cell] {
        if {[dict get $case role] ne "path"} continue
        set kind [dict get $case kind]
        if {[catch {currents $kind [dict get $values [dict get $case name]] [dict get $alone $kind]} figures]} {
            error "[dict get $case about]: $figures"
        }
        lassign $figures path keeper ratio
        lappend result [dict create cell $cell source $source corner $corner path [dict get $case about] \
            kind $kind path_current $path keeper_current $keeper ratio $ratio]
    }
    return $result
}

# Row of least ratio, the first of equals
proc afra_keeper::least {rows} {
    if {![llength $rows]} {
        error "no paths to judge"
    }
    set found [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row ratio] < [dict get $found ratio]} {
            set found $row
        }
    }
    return $found
}

proc afra_keeper::passes {ratio} {
    variable least_ratio
    return [expr {[finite $ratio] && $ratio >= $least_ratio}]
}

proc afra_keeper::row_line {row} {
    variable source_width
    return [format "%-16s %-*s %-14s %-8s %9.3f %9.3f %8.3f  %-4s  %s" [dict get $row cell] \
        $source_width [dict get $row source] [dict get $row corner] [dict get $row path] \
        [expr {1e6 * [dict get $row path_current]}] [expr {1e6 * [dict get $row keeper_current]}] \
        [dict get $row ratio] [expr {[passes [dict get $row ratio]] ? "pass" : "FAIL"}] \
        [directions [dict get $row kind]]]
}

proc afra_keeper::header_line {} {
    variable source_width
    return [format "%-16s %-*s %-14s %-8s %9s %9s %8s  %-4s  %s" cell $source_width source corner path \
        "path uA" "keeper uA" ratio "" directions]
}

# Runner callback of one gate at one corner
proc afra_keeper::collect {cell source corner dir values} {
    variable rows
    set values [afra_deck::read_values [file join $dir deck.log] [value_names $cell]]
    dict set rows $cell $corner [evaluate $cell $source $corner $values]
}

proc afra_keeper::source_label {source} {
    if {$source in {schematic extracted}} {
        return $source
    }
    return [file tail $source]
}

# Run every gate at every corner and print the table; 1 where a ratio
# is under the limit or a run failed
proc afra_keeper::run {out source cells corner_names} {
    variable rows; variable least_ratio; variable source_width
    set rows [dict create]
    set afra_runner::failures {}

    # check the tools, netlists and corners before any run
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set corners [lmap name $corner_names {corner $name}]
    set label [source_label $source]
    set source_width [expr {max(10, [string length $label])}]
    set jobs {}
    foreach cell $cells {
        set path [netlist $source $cell]
        set ports [check_netlist $cell $path]
        foreach corner $corners {
            lappend jobs $cell $path $ports $corner
        }
    }

    # write one deck a gate and corner, each in its own folder
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} afra_runner::limit]} {
        set afra_runner::limit 1
    }
    file mkdir $out
    puts "keeper: [join $cells {, }] from $label at [join $corner_names {, }], $afra_runner::limit ngspice runs at once"
    foreach {cell path ports corner} $jobs {
        set name [dict get $corner name]
        set dir [file join [file normalize $out] $cell $name]
        file mkdir $dir
        file delete [file join $dir deck.log]
        afra_deck::spiceinit $dir
        afra_deck::write [file join $dir deck.sp] [deck $cell $label $path $ports $corner]
        afra_runner::submit {} "$cell $name" $dir {} [list afra_keeper::collect $cell $label $name $dir]
    }
    afra_runner::wait

    # print the table and the least ratio of each gate and corner
    set report {}
    lappend report [header_line]
    foreach cell $cells {
        foreach name $corner_names {
            if {[dict exists $rows $cell $name]} {
                foreach row [dict get $rows $cell $name] {
                    lappend report [row_line $row]
                }
            }
        }
    }
    lappend report ""
    set under 0
    foreach cell $cells {
        foreach name $corner_names {
            if {![dict exists $rows $cell $name]} {
                lappend report [format "%-16s %-*s %-14s no result" $cell $source_width $label $name]
                continue
            }
            set row [least [dict get $rows $cell $name]]
            set ratio [dict get $row ratio]
            if {![passes $ratio]} {
                incr under
            }
            lappend report [format "%-16s %-*s %-14s least ratio %.3f on %s, %s" $cell $source_width $label $name \
                $ratio [dict get $row path] [expr {[passes $ratio] ? "pass" : "FAIL, under $least_ratio"}]]
        }
    }
    puts [join $report \n]
    set chan [open [file join $out keeper.ratios] w]
    puts $chan [join $report \n]
    close $chan

    foreach failure $afra_runner::failures {
        puts stderr "keeper: [string trimleft $failure]"
    }
    set failed [llength $afra_runner::failures]
    puts "keeper: $under of [expr {[llength $cells] * [llength $corners]}] gate corners under $least_ratio, $failed runs failed"
    return [expr {$under || $failed}]
}

proc afra_keeper::main {arguments} {
    variable usage; variable corners
    if {[lindex $arguments 0] ne "run"} {
        puts stderr $usage
        exit 2
    }
    set arguments [lrange $arguments 1 end]
    set chosen {}
    while {[lindex $arguments 0] eq "-corner"} {
        if {[llength $arguments] < 2} {
            puts stderr $usage
            exit 2
        }
        set name [lindex $arguments 1]
        if {[catch {corner $name} message]} {
            puts stderr "keeper: $message"
            puts stderr $usage
            exit 2
        }
        lappend chosen $name
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 3 || [string match -* [lindex $arguments 0]]} {
        puts stderr $usage
        exit 2
    }
    set cells [lassign $arguments out source]
    foreach cell $cells {
        if {[catch {gate $cell} message]} {
            puts stderr "keeper: $message"
            puts stderr $usage
            exit 2
        }
    }
    if {![llength $chosen]} {
        set chosen $corners
    }
    exit [run $out $source $cells $chosen]
}

if {[info script] eq $::argv0} {
    if {[catch {afra_keeper::main $argv} message]} {
        puts stderr "keeper: $message"
        exit 1
    }
}
