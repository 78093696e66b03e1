#!/usr/bin/env tclsh
# Cell datasheets

set datasheet_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $datasheet_root char setup.tcl]
source [file join $datasheet_root benches hysteresis.tcl]
source [file join $datasheet_root char liberty_reader.tcl]
source [file join $datasheet_root tech check_template.tcl]

namespace eval afra_datasheet {
    namespace import ::afra_lib::*

    # Liberty file of each corner
    variable corners {
        tt afra_tt_1p20V_25C.lib
        ss afra_ss_1p08V_125C.lib
    }

    # Table point of every delay, slew and energy figure, in s and F
    variable slew [expr {[lindex [afra_setup::pick_point] 0] * 1e-9}]
    variable load [expr {[lindex [afra_setup::pick_point] 1] * 1e-12}]

    variable site 0.48

    variable bench [dict create ramp $afra_hysteresis::ramp load $afra_hysteresis::load \
        pull $afra_hysteresis::disturb factor $afra_hysteresis::settle_factor \
        window $afra_hysteresis::window margin $afra_hysteresis::quiescent_margin]

    variable cells {
        afra_fill_1 {
            kind fill
            about {afra_fill_1 is the filler cell of one site. It holds no transistors, only the rails and the wells, and is placed in the gaps that placement leaves in a row so that the NWell and the substrate run on through them.}
        }
        afra_fill_2 {
            kind fill
            about {afra_fill_2 is the filler cell of two sites. It holds no transistors, only the rails and the wells, and is placed in the gaps that placement leaves in a row so that the NWell and the substrate run on through them.}
        }
        afra_inv_1 {
            kind inverter
            about {afra_inv_1 is a static CMOS inverter. Z is the complement of A.}
        }
        afra_tap {
            kind tap
            about {afra_tap is the well and substrate tap of the library. It ties the NWell to VDD and the substrate to VSS, holds no transistors, and is also the end cell of every row.}
        }
        afra_th22n_1 {
            kind threshold
            reset RST
            about {afra_th22n_1 is a TH22 threshold gate, the C-element of NULL Convention Logic, with an active-high reset to NULL. Z rises once A and B are both high, falls once both are low, and holds its level while they differ. While RST is high, Z is held low whatever A and B do.}
        }
        afra_th23s_1 {
            kind threshold
            about {afra_th23s_1 is a static TH23 threshold gate. Z rises once any two of A, B and C are high and falls only when all three are low. In between, the gate holds Z at its last level.}
        }
        afra_th34w2s_1 {
            kind threshold
            about {afra_th34w2s_1 is a static TH34w2 threshold gate whose input A is weighted 2. Z rises once the weighted count of high inputs reaches 3, which takes A with any other input or B, C and D together, and falls only when all four inputs are low. In between, the gate holds Z at its last level.}
        }
    }
}

# Fixed-point text without a minus sign on zero
proc afra_datasheet::fixed {value digits} {
    set text [format %.${digits}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Value of a constraint table at the middle of both axes
proc afra_datasheet::table_middle {library node context} {
    set table [table $library $node $context]
    set where "[dict get $library path] line [dict get $node line]: $context, [dict get $node name]"
    set result [dict create]
    set positions {}
    foreach axis {1 2} variable [dict get $table variables] {
        set points [dict get $table index_$axis]
        set middle [expr {([llength $points] - 1) / 2}]
        lappend positions $middle
        switch -- $variable {
            constrained_pin_transition {dict set result constrained [lindex $points $middle]}
            related_pin_transition {dict set result related [lindex $points $middle]}
            default {
                error "$where: axis $variable is neither the constrained nor the related slew"
            }
        }
    }
    if {[dict size $result] != 2} {
        error "$where: the axes are [join [dict get $table variables] { and }], not the constrained and related slews"
    }
    lassign $positions row column
    dict set result value [lindex [dict get $table rows] $row $column]
    return $result
}

proc afra_datasheet::statetable {node where} {
    lassign [dict get $node arguments] inputs nodes
    set inputs [regexp -all -inline {\S+} $inputs]
    set nodes [regexp -all -inline {\S+} $nodes]
    if {[llength $nodes] != 1} {
        error "$where: a statetable of [llength $nodes] internal nodes, not one"
    }
    set rows {}
    foreach row [split [needed $node table $where] ,] {
        set parts [split $row :]
        if {[llength $parts] != 3} {
            error "$where: statetable row '[string trim $row]' is not INPUTS : PRESENT : NEXT"
        }
        lassign $parts levels present next
        set levels [regexp -all -inline {\S+} $levels]
        set present [string trim $present]
        set next [string trim $next]
        if {[llength $levels] != [llength $inputs]} {
            error "$where: statetable row '[string trim $row]' has [llength $levels] input levels for [llength $inputs] inputs"
        }
        foreach level [concat $levels [list $present]] {
            if {$level ni {L H -}} {
                error "$where: statetable level '$level' is not L, H or -"
            }
        }
        if {$next ni {L H N}} {
            error "$where: statetable next state '$next' is not L, H or N"
        }
        lappend rows [list $levels $present $next]
    }
    return [dict create inputs $inputs node [lindex $nodes 0] rows $rows]
}

# Figures of one cell at one corner, in ps, fF, fJ and pW
proc afra_datasheet::cell_figures {library cell} {
    variable cells
    variable slew
    variable load
    set path [dict get $library path]
    if {![dict exists $library cells $cell]} {
        error "$path holds no cell $cell"
    }
    set node [dict get $library cells $cell]
    set where "$path line [dict get $node line]: cell $cell"
    set units [dict get $library units]
    set picoseconds [expr {[dict get $units time] * 1e12}]
    set figures [dict create dont_use [expr {[attribute $node dont_use] eq "true"}] \
        inputs {} output "" direction {} function "" statetable "" arcs {} constraints {} leakage ""]

    # Read the pins
    set output ""
    foreach pin [children $node pin] {
        set name [lindex [dict get $pin arguments] 0]
        set pin_where "$path line [dict get $pin line]: $cell pin $name"
        set direction [needed $pin direction $pin_where]
        dict set figures direction $name $direction
        switch -- $direction {
            input {
                set capacitance [number [needed $pin capacitance $pin_where] "$pin_where, capacitance"]
                dict set figures inputs $name [expr {$capacitance * [dict get $units capacitance] * 1e15}]
                foreach timing [children $pin timing] {
                    dict lappend figures constraints {*}[constraints $library $timing $cell $name]
                }
            }
            output {
                if {$output ne ""} {
                    error "$pin_where: a second output after $output"
                }
                set output $name
                set output_pin $pin
                dict set figures function [needed $pin function $pin_where]
            }
            default {
                error "$pin_where: direction $direction is neither input nor output"
            }
        }
    }
    dict set figures output $output
    if {[physical [dict get $cells $cell kind]]} {
        return $figures
    }
    if {$output eq ""} {
        error "$where: no output pin"
    }

    # Read the statetable behind the output
    set table [item $node group statetable]
    if {$table ne ""} {
        set table_where "$path line [dict get $table line]: $cell statetable"
        set state [statetable $table $table_where]
        if {[dict get $figures function] ne [dict get $state node]} {
            error "$table_where: $output is '[dict get $figures function]', not the statetable's node [dict get $state node]"
        }
        if {[lsort [dict get $state inputs]] ne [lsort [dict keys [dict get $figures inputs]]]} {
            error "$table_where: statetable inputs [dict get $state inputs] are not the input pins [dict keys [dict get $figures inputs]]"
        }
        dict set figures statetable $state
    } elseif {[dict get $cells $cell kind] eq "threshold"} {
        error "$where: no statetable"
    }

    # Read delay and slew of every arc
    set arcs [dict create]
    foreach timing [children $output_pin timing] {
        set timing_where "$path line [dict get $timing line]: $cell timing of $output"
        set related [needed $timing related_pin $timing_where]
        set type [attribute $timing timing_type]
        if {$type eq ""} {
            set type combinational
        }
        set sense [attribute $timing timing_sense]
        if {$sense eq ""} {
            set sense non_unate
        }
        foreach edge {rise fall} {
            set delay [item $timing group cell_$edge]
            if {$delay eq ""} continue
            set transition [item $timing group ${edge}_transition]
            if {$transition eq ""} {
                error "$timing_where from $related: cell_$edge without ${edge}_transition"
            }
            if {[dict exists $arcs "$related $edge"]} {
                error "$timing_where: a second $edge arc from $related"
            }
            set context "$cell timing of $output from $related"
            dict set arcs "$related $edge" [dict create related $related edge $edge type $type sense $sense \
                delay [expr {[table_value $library $delay $context $slew $load] * $picoseconds}] \
                slew [expr {[table_value $library $transition $context $slew $load] * $picoseconds}]]
        }
    }

    # Read the energy of every arc
    foreach power [children $output_pin internal_power] {
        set power_where "$path line [dict get $power line]: $cell internal_power of $output"
        set related [needed $power related_pin $power_where]
        foreach edge {rise fall} {
            set energy [item $power group ${edge}_power]
            if {$energy eq ""} continue
            if {![dict exists $arcs "$related $edge"]} {
                error "$power_where: ${edge}_power from $related has no timing arc"
            }
            if {[dict exists $arcs "$related $edge" energy]} {
                error "$power_where: a second ${edge}_power from $related"
            }
            dict set arcs "$related $edge" energy \
                [expr {[table_value $library $energy "$cell internal_power of $output from $related" $slew $load] * [dict get $units energy] * 1e15}]
        }
    }

    # Check that every input has both arcs
    dict for {key arc} $arcs {
        if {![dict exists $figures inputs [dict get $arc related]]} {
            error "$where: an arc from [dict get $arc related], which is not an input pin"
        }
    }
    set ordered {}
    dict for {input capacitance} [dict get $figures inputs] {
        foreach edge {rise fall} {
            if {![dict exists $arcs "$input $edge"]} {
                error "$where: no arc from $input to a [expr {$edge eq "rise" ? "rising" : "falling"}] $output"
            }
            if {![dict exists $arcs "$input $edge" energy]} {
                error "$where: no ${edge}_power from $input"
            }
            lappend ordered [dict get $arcs "$input $edge"]
        }
    }
    dict set figures arcs $ordered

    # Check that a reset has its recovery and removal
    set reset [expr {[dict exists $cells $cell reset] ? [dict get $cells $cell reset] : ""}]
    if {$reset ne ""} {
        foreach check {recovery removal} {
            set found 0
            foreach constraint [dict get $figures constraints] {
                if {[dict get $constraint pin] eq $reset && [dict get $constraint check] eq $check} {
                    set found 1
                }
            }
            if {!$found} {
                error "$where: no $check of $reset"
            }
        }
    }

    # Read the leakage
    set mean [number [needed $node cell_leakage_power $where] "$where, cell_leakage_power"]
    set picowatts [expr {[dict get $units power] * 1e12}]
    set states [lmap state [leakage_states $library $cell] {
        list [expr {[lindex $state 0] * 1e12}] [lindex $state 1]
    }]
    lassign [leakage_peak $states] peak when
    dict set figures leakage [dict create mean [expr {$mean * $picowatts}] peak $peak when $when]
    return $figures
}

# Recovery and removal of one input against another
proc afra_datasheet::constraints {library timing cell pin} {
    set path [dict get $library path]
    set where "$path line [dict get $timing line]: $cell timing of $pin"
    set type [needed $timing timing_type $where]
    if {![regexp {^(recovery|removal)_(rising|falling)$} $type -> check related_edge]} {
        error "$where: timing_type $type is neither a recovery nor a removal check"
    }
    set related [needed $timing related_pin $where]
    set picoseconds [expr {[dict get $library units time] * 1e12}]
    set found {}
    foreach edge {rise fall} {
        set table [item $timing group ${edge}_constraint]
        if {$table eq ""} continue
        set middle [table_middle $library $table "$cell timing of $pin against $related"]
        lappend found [dict create pin $pin related $related check $check edge $edge \
            related_edge [string map {rising rise falling fall} $related_edge] \
            value [expr {[dict get $middle value] * $picoseconds}] \
            constrained [expr {[dict get $middle constrained] * $picoseconds}] \
            related_slew [expr {[dict get $middle related] * $picoseconds}]]
    }
    if {![llength $found]} {
        error "$where: $type against $related has no constraint table"
    }
    return $found
}

# LEF reader

# Size and pins of one macro, with the rectangles of each pin's ports
proc afra_datasheet::read_lef {path cell} {
    if {![file isfile $path]} {
        error "no LEF file $path"
    }
    set lef [afra_check::read_lef $path]
    if {[dict get $lef macro] ne $cell} {
        error "$path holds no MACRO $cell"
    }
    if {[dict get $lef size] eq ""} {
        error "$path: MACRO $cell has no SIZE"
    }
    set pins [dict create]
    dict for {name pin} [dict get $lef pins] {
        if {[dict get $pin direction] eq ""} {
            error "$path line [dict get $pin line]: pin $name has no DIRECTION"
        }
        dict set pins $name [dict create direction [dict get $pin direction] use [dict get $pin use] \
            rects [dict get $pin ports] line [dict get $pin line]]
    }
    lassign [dict get $lef size] width height
    return [dict create path $path cell $cell class [dict get $lef class] width $width height $height pins $pins]
}

# Height of each supply pin's rail, the rectangle that spans the cell
proc afra_datasheet::rail_widths {lef} {
    set width [dict get $lef width]
    set widths [dict create]
    dict for {name pin} [dict get $lef pins] {
        if {[dict get $pin use] ni {POWER GROUND}} continue
        foreach rect [dict get $pin rects] {
            lassign $rect layer x1 y1 x2 y2
            if {min($x1, $x2) <= 1e-6 && max($x1, $x2) >= $width - 1e-6} {
                dict set widths $name [expr {abs($y2 - $y1)}]
                break
            }
        }
        if {![dict exists $widths $name]} {
            error "[dict get $lef path]: no rectangle of $name spans the width of [dict get $lef cell]"
        }
    }
    if {![dict size $widths]} {
        error "[dict get $lef path]: [dict get $lef cell] has no power or ground pin"
    }
    return $widths
}

# Spec table reader

proc afra_datasheet::split_csv {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line $index+1] eq "\""} {
                    append field "\""
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "$where: a quoted field is never closed"
    }
    lappend fields $field
    return $fields
}

# Rows of the spec table, keyed by row name and corner
proc afra_datasheet::read_values {path} {
    if {![file isfile $path]} {
        error "no spec table $path"
    }
    set lines [split [string map [list \r ""] [slurp $path]] \n]
    set header [split_csv [lindex $lines 0] "$path line 1"]
    set columns [dict create]
    foreach name {row where value unit netlist} {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "$path line 1: the header has no column $name"
        }
        dict set columns $name $column
    }
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set where "$path line $number"
        set fields [split_csv $line $where]
        if {[llength $fields] != [llength $header]} {
            error "$where: [llength $fields] fields where the header has [llength $header]"
        }
        set entry [dict create line $number]
        foreach {name column} $columns {
            dict set entry $name [string trim [lindex $fields $column]]
        }
        set key [list [dict get $entry row] [dict get $entry where]]
        if {[dict exists $rows $key]} {
            error "$where: [dict get $entry row] at [dict get $entry where] appears again after line [dict get $rows $key line]"
        }
        dict set rows $key $entry
    }
    if {![dict size $rows]} {
        error "$path holds no rows"
    }
    return [dict create path $path rows $rows]
}

# One checked figure of the spec table, and the netlist behind it
proc afra_datasheet::spec_figure {values row corner unit} {
    set path [dict get $values path]
    if {![dict exists $values rows [list $row $corner]]} {
        error "$path has no row $row at $corner"
    }
    set entry [dict get $values rows [list $row $corner]]
    set where "$path line [dict get $entry line]: $row at $corner"
    if {[dict get $entry unit] ne $unit} {
        error "$where: unit '[dict get $entry unit]' where '$unit' is expected"
    }
    return [list [number [dict get $entry value] $where] [dict get $entry netlist]]
}

# Hysteresis figures of a threshold gate at both corners
proc afra_datasheet::hysteresis {values cell} {
    variable corners
    set path [dict get $values path]
    set result [dict create]
    set netlists {}
    foreach corner [dict keys $corners] {
        foreach {key row unit} [list hold hold_margin_$cell mV low low_margin_$cell mV \
                settling settling_$cell ps quiescent quiescent_$cell nA errors hysteresis_static ""] {
            lassign [spec_figure $values $row $corner $unit] value netlist
            dict set result $corner $key $value
            lappend netlists $netlist
        }
        set errors [dict get $result $corner errors]
        if {$errors < 0 || $errors != round($errors)} {
            error "$path: the error count of hysteresis_static at $corner is $errors, not a whole number"
        }
    }
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] != 1} {
        error "$path: the rows of $cell come from different netlists ([join $netlists {, }])"
    }
    dict set result netlist [lindex $netlists 0]
    return $result
}

# Page writer

proc afra_datasheet::row {cells} {
    return "| [join $cells { | }] |"
}

proc afra_datasheet::rule {count} {
    return "|[string repeat ---| $count]"
}

proc afra_datasheet::level {symbol} {
    return [dict get {L 0 H 1 - x N "no change"} $symbol]
}

# Input edge that moves the output along an arc
proc afra_datasheet::input_edge {arc} {
    set edge [dict get $arc edge]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    switch -- [dict get $arc sense] {
        positive_unate {set text "[dict get $arc related] $edge"}
        negative_unate {set text "[dict get $arc related] $other"}
        default {set text [dict get $arc related]}
    }
    if {[dict get $arc type] ne "combinational"} {
        append text " ([dict get $arc type])"
    }
    return $text
}

proc afra_datasheet::rails_sentence {widths} {
    set values [lsort -unique [lmap width [dict values $widths] {fixed $width 3}]]
    if {[llength $values] == 1} {
        return "The [join [lsort [dict keys $widths]] { and }] rails are [fixed [lindex $values 0] 2] um wide and run across the full width of the cell."
    }
    set parts {}
    foreach name [lsort [dict keys $widths]] {
        lappend parts "$name [fixed [dict get $widths $name] 2] um"
    }
    return "The rails run across the full width of the cell and are [join $parts { and }] wide."
}

proc afra_datasheet::size_sentence {lef} {
    variable site
    set width [dict get $lef width]
    set height [dict get $lef height]
    set sites [expr {round($width / $site)}]
    if {abs($sites * $site - $width) > 1e-6} {
        error "[dict get $lef path]: width $width um is not a whole number of $site um sites"
    }
    set unit [expr {$sites == 1 ? "site" : "sites"}]
    return "The cell is $sites $unit wide, at $site um a site, so it measures [fixed $width 2] um by [fixed $height 2] um and covers [fixed [expr {$width * $height}] 2] um\u00b2."
}

proc afra_datasheet::netlist_words {netlist} {
    switch -- $netlist {
        layout {return "the netlists extracted from the layout"}
        schematic {return "the schematic netlists"}
        default {return "the $netlist netlists"}
    }
}

# Pins of the LEF beside those of the Liberty, signal pins first
proc afra_datasheet::pin_rows {cell lef figures} {
    set liberty [dict get $figures tt]
    set lef_signals {}
    dict for {name pin} [dict get $lef pins] {
        if {[dict get $pin use] eq "SIGNAL"} {
            lappend lef_signals $name
        }
    }
    set signals [dict keys [dict get $liberty direction]]
    if {[lsort $lef_signals] ne [lsort $signals]} {
        error "$cell: [dict get $lef path] has the signal pins [lsort $lef_signals], the Liberty [lsort $signals]"
    }
    set order $signals
    foreach use {POWER GROUND} {
        dict for {name pin} [dict get $lef pins] {
            if {[dict get $pin use] eq $use} {
                lappend order $name
            }
        }
    }
    dict for {name pin} [dict get $lef pins] {
        if {$name ni $order} {
            lappend order $name
        }
    }
    set rows {}
    foreach name $order {
        set pin [dict get $lef pins $name]
        set direction [string tolower [dict get $pin direction]]
        if {$name in $signals && $direction ne [dict get $liberty direction $name]} {
            error "$cell: pin $name is $direction in [dict get $lef path] but [dict get $liberty direction $name] in the Liberty"
        }
        set cells [list $name $direction [string tolower [dict get $pin use]]]
        if {![physical [dict get $figures tt kind]]} {
            foreach corner {tt ss} {
                if {[dict exists $figures $corner inputs $name]} {
                    lappend cells [fixed [dict get $figures $corner inputs $name] 2]
                } else {
                    lappend cells n/a
                }
            }
        }
        lappend rows [row $cells]
    }
    return $rows
}

# Cells without devices, which have no function or timing
proc afra_datasheet::physical {kind} {
    return [expr {$kind in {tap fill}}]
}

proc afra_datasheet::area_only {figures} {
    set sentence "The cell has no function, timing or power figures. The Liberty views list it with its area only"
    if {[dict get $figures tt dont_use] && [dict get $figures ss dont_use]} {
        append sentence ", marked dont_use so that synthesis never picks it"
    }
    return "$sentence."
}

proc afra_datasheet::physical_sources {cell what} {
    variable corners
    set libraries_named [join [lmap corner [dict keys $corners] {dict get $corners $corner}] " and "]
    return "The $what come from $cell.lef, which `make lef` writes with Magic's lef write. The Liberty entry comes from $libraries_named, which `make lib` writes by running char/characterise.tcl on the netlists that `signoff extract` writes and then char/liberty.tcl. This page was written by study/datasheets.tcl."
}

proc afra_datasheet::page {cell libraries lef figures hysteresis} {
    variable cells
    variable corners
    variable slew
    variable load
    variable bench
    set kind [dict get $cells $cell kind]
    set tt [dict get $figures tt]
    set lines {}
    lappend lines "<!-- Generated by study/datasheets.tcl from the Liberty views, the LEF view and the spec table; do not edit -->"
    lappend lines "# $cell" ""
    lappend lines [dict get $cells $cell about] ""
    if {![physical $kind]} {
        set conditions {}
        foreach corner [dict keys $corners] {
            set library [dict get $libraries $corner]
            lappend conditions "$corner at [fixed [dict get $library voltage] 2] V and [format %g [dict get $library temperature]] C"
        }
        lappend lines "The figures below are given at the two corners of the Liberty views, [join $conditions { and }]." ""
    }

    # Function
    if {![physical $kind]} {
        lappend lines "## Function" ""
        set state [dict get $tt statetable]
        if {$state eq ""} {
            lappend lines "[dict get $tt output] = [dict get $tt function]" ""
        } else {
            set output [dict get $tt output]
            lappend lines "$output follows the statetable below. An x matches either level, and no change leaves $output at its present level."
            lappend lines ""
            lappend lines [row [concat [dict get $state inputs] [list "$output now" "$output next"]]]
            lappend lines [rule [expr {[llength [dict get $state inputs]] + 2}]]
            foreach entry [dict get $state rows] {
                lassign $entry levels present next
                set cells_of_row {}
                foreach symbol $levels {
                    lappend cells_of_row [level $symbol]
                }
                lappend cells_of_row [level $present] [level $next]
                lappend lines [row $cells_of_row]
            }
            lappend lines ""
        }
    }

    # Pins
    lappend lines "## Pins" ""
    if {[physical $kind]} {
        lappend lines [row {Pin Direction Use}] [rule 3]
    } else {
        lappend lines [row {Pin Direction Use "Capacitance at tt (fF)" "Capacitance at ss (fF)"}] [rule 5]
    }
    lappend lines {*}[pin_rows $cell $lef $figures] ""
    if {![physical $kind]} {
        lappend lines "The cell has no well or substrate ties of its own. Its NWell carries the label VDD and its substrate VSS, and afra_tap joins them to the rails, so you must place afra_tap in every row." ""
    }

    # Size
    lappend lines "## Size" "" [size_sentence $lef] ""

    # Rails, spacing and sources of the tap
    if {$kind eq "tap"} {
        lappend lines "## Rails and tap spacing" ""
        lappend lines [rails_sentence [rail_widths $lef]] ""
        lappend lines "Rows place afra_tap with `tapcell -distance 15`, which puts taps 30 um apart in a row, offsets alternate rows, and places afra_tap at both ends of every row. No device is then more than about 15 um from a tie in its own well, within the 20 um that the kit's latch-up rules LU.a and LU.b allow. The well and substrate of every logic cell carry the labels VDD and VSS and are joined through afra_tap, so a row without it leaves them floating." ""
        lappend lines [area_only $figures] ""
        lappend lines "## Sources" ""
        lappend lines [physical_sources $cell "pins, size and rails"]
        return [join $lines \n]\n
    }

    # Rails, wells and sources of a filler
    if {$kind eq "fill"} {
        if {[dict get $lef class] ne "CORE SPACER"} {
            error "[dict get $lef path]: $cell is of class '[dict get $lef class]', not CORE SPACER"
        }
        lappend lines "## Rails and wells" ""
        lappend lines [rails_sentence [rail_widths $lef]] ""
        lappend lines "The NWell, the substrate and the pSD band run across the full width of the cell, as in every logic cell. The NWell carries the label VDD and the substrate VSS, and afra_tap joins them to the rails. A gap left open would cut the row's NWell, and a logic cell beside the gap could then lie as far as 30 um from the afra_tap that ties its well, beyond the 20 um that LU.a and LU.b allow." ""
        lappend lines "The LEF class is CORE SPACER. After detailed placement, you fill the rows with `filler_placement afra_fill_2 afra_fill_1`, which closes every gap, since every gap is a whole number of sites." ""
        lappend lines [area_only $figures] ""
        lappend lines "## Sources" ""
        lappend lines [physical_sources $cell "pins, size, rails and class"]
        return [join $lines \n]\n
    }

    # Timing and energy
    set thresholds [dict get [dict get $libraries tt] thresholds]
    set output [dict get $tt output]
    lappend lines "## Timing and energy" ""
    lappend lines "Every figure is read at an input slew of [fixed [expr {$slew * 1e12}] 1] ps and a load of [fixed [expr {$load * 1e15}] 1] fF on $output, which are index points of every table. Delay runs from [format %g [dict get $thresholds delay]]% of the input to [format %g [dict get $thresholds output]]% of $output, and slew is the time from [format %g [dict get $thresholds lower]]% to [format %g [dict get $thresholds upper]]% of VDD. Energy is the internal energy of the arc, drawn from VDD over the output step less leakage and the charge that the supply puts on the load."
    lappend lines ""
    lappend lines [row [list Input $output "Delay tt (ps)" "Delay ss (ps)" "Slew tt (ps)" "Slew ss (ps)" "Energy tt (fJ)" "Energy ss (fJ)"]]
    lappend lines [rule 8]
    set negative 0
    foreach arc [dict get $tt arcs] other [dict get $figures ss arcs] {
        set cells_of_row [list [input_edge $arc] [dict get $arc edge]]
        foreach key {delay slew} {
            lappend cells_of_row [fixed [dict get $arc $key] 1] [fixed [dict get $other $key] 1]
        }
        lappend cells_of_row [fixed [dict get $arc energy] 2] [fixed [dict get $other energy] 2]
        if {[dict get $arc energy] < 0 || [dict get $other energy] < 0} {
            set negative 1
        }
        lappend lines [row $cells_of_row]
    }
    lappend lines ""
    if {$negative} {
        lappend lines "A negative energy means that VDD delivered less charge over the step than leakage alone would have drawn." ""
    }

    # Recovery and removal
    set constraints [dict get $tt constraints]
    if {[llength $constraints]} {
        set pins [lsort -unique [lmap constraint $constraints {dict get $constraint pin}]]
        set points [lsort -unique [lmap constraint [concat $constraints [dict get $figures ss constraints]] {
            list [fixed [dict get $constraint constrained] 1] [fixed [dict get $constraint related_slew] 1]
        }]]
        if {[llength $points] != 1} {
            error "$cell: the constraint tables do not share one middle point"
        }
        lassign [lindex $points 0] constrained related_slew
        set checks [join [lsort -unique [lmap constraint $constraints {dict get $constraint check}]] " and "]
        lappend lines "## [string totitle $checks]" ""
        lappend lines "Recovery is the least time by which an edge of [join $pins { or }] must precede the related edge, and removal the least time by which it must follow it. A negative removal means that the edge may come up to that long before the related edge. The figures are read at the middle point of their tables, a slew of $constrained ps on [join $pins { or }] and $related_slew ps on the related input."
        lappend lines ""
        lappend lines [row {Check Edge "Related edge" "tt (ps)" "ss (ps)"}] [rule 5]
        foreach constraint $constraints other [dict get $figures ss constraints] {
            lappend lines [row [list [dict get $constraint check] \
                "[dict get $constraint pin] [dict get $constraint edge]" \
                "[dict get $constraint related] [dict get $constraint related_edge]" \
                [fixed [dict get $constraint value] 1] [fixed [dict get $other value] 1]]]
        }
        lappend lines ""
    }

    # Leakage
    lappend lines "## Leakage" ""
    lappend lines "Leakage is averaged over the states in which the cell can rest (cell_leakage_power). The highest state is given with its condition." ""
    lappend lines [row {Corner "Mean (pW)" "Highest (pW)" State}] [rule 4]
    foreach corner [dict keys $corners] {
        set leakage [dict get $figures $corner leakage]
        lappend lines [row [list $corner [fixed [dict get $leakage mean] 1] [fixed [dict get $leakage peak] 1] [dict get $leakage when]]]
    }
    lappend lines ""

    # Hysteresis
    if {$kind eq "threshold"} {
        lappend lines "## Hysteresis" ""
        set limits [dict create]
        set settling [dict create]
        foreach corner [dict keys $corners] {
            dict set limits $corner [afra_hysteresis::limits $cell $libraries $corner]
            dict set settling $corner [afra_hysteresis::settling_figures $cell [dict get $libraries $corner]]
        }
        lappend lines "The static hysteresis bench drives the gate through every minimal set in every release order and every set below the threshold, with straight input ramps of [fixed [expr {[dict get $bench ramp] * 0.6e12}] 1] ps slew, [fixed [expr {[dict get $bench load] * 1e15}] 1] fF on $output, and a [format %g [expr {[dict get $bench pull] * 1e6}]] uA pull on the state node X that a floating node cannot hold against. The gate has a supply of its own. The hold margin is the least distance of $output above 90% of VDD while a set or part of it holds, and the low margin the least distance below 10% of VDD at NULL and under sets below the threshold. Settling is the longest time from the mid-point of the last input's fall to $output below 10% of VDD. The quiescent current is the largest mean current that the gate draws from its supply over the last [format %g [expr {[dict get $bench window] * 1e9}]] ns before each input edge, and it includes the pull wherever X is held high."
        lappend lines ""
        lappend lines "The limits come from the Liberty views. The settling figure of a corner is the slowest fall delay at the bench's slew and load plus the time that the output slew takes from 50% to 10% of VDD, which is two thirds of the 20 to 80% slew. It is [fixed [expr {[dict get $settling tt fall] * 1e12}] 1] ps at tt and [fixed [expr {[dict get $settling ss fall] * 1e12}] 1] ps at ss, and the limit is [format %g [dict get $bench factor]] times the slower of the two. After a full set, $output must be above 90% of VDD within the rise limit, [fixed [expr {[dict get $limits tt rise] * 1e12}] 1] ps, found in the same way from the rising arcs. The current limit of a corner is [format %g [expr {1 + [dict get $bench margin]}]] times the pull plus the current of the highest leakage state."
        lappend lines ""
        lappend lines [row {Figure tt ss Limit}] [rule 4]
        foreach {key label limit} [list hold "Hold margin (mV)" "min 0" low "Low margin (mV)" "min 0" \
                settling "Settling (ps)" "max [fixed [expr {[dict get $limits tt fall] * 1e12}] 1]" \
                quiescent "Quiescent current (nA)" "max [fixed [expr {[dict get $limits tt quiescent] * 1e9}] 1] at tt, [fixed [expr {[dict get $limits ss quiescent] * 1e9}] 1] at ss"] {
            lappend lines [row [list $label [fixed [dict get $hysteresis tt $key] 1] [fixed [dict get $hysteresis ss $key] 1] $limit]]
        }
        lappend lines ""
        lappend lines "The whole bench, which covers every threshold gate, counted [fixed [dict get $hysteresis tt errors] 0] errors at tt and [fixed [dict get $hysteresis ss errors] 0] at ss." ""
    }

    # Sources
    lappend lines "## Sources" ""
    set libraries_named [join [lmap corner [dict keys $corners] {dict get $corners $corner}] " and "]
    set text "The function, capacitance, timing, energy and leakage come from $libraries_named, which `make lib` writes by running char/characterise.tcl on the netlists that `signoff extract` writes and then char/liberty.tcl. The pins and size come from $cell.lef, which `make lef` writes with Magic's lef write."
    if {$kind eq "threshold"} {
        append text " The hysteresis figures come from the spec table of `signoff sim signoff/afra.toml hysteresis_static` on [netlist_words [dict get $hysteresis netlist]]."
    }
    append text " This page was written by study/datasheets.tcl."
    lappend lines $text
    return [join $lines \n]\n
}

# Parts of a cell's figures that must agree between the corners
proc afra_datasheet::shape {figures} {
    set arcs {}
    foreach arc [dict get $figures arcs] {
        lappend arcs [list [dict get $arc related] [dict get $arc edge] [dict get $arc type] [dict get $arc sense]]
    }
    set constraints {}
    foreach constraint [dict get $figures constraints] {
        lappend constraints [list [dict get $constraint pin] [dict get $constraint related] \
            [dict get $constraint check] [dict get $constraint edge] [dict get $constraint related_edge]]
    }
    return [dict create inputs [dict keys [dict get $figures inputs]] output [dict get $figures output] \
        function [dict get $figures function] statetable [dict get $figures statetable] \
        arcs $arcs constraints $constraints]
}

# Figures of a cell at both corners
proc afra_datasheet::both_corners {cell libraries} {
    variable cells
    variable corners
    set figures [dict create]
    foreach corner [dict keys $corners] {
        set found [cell_figures [dict get $libraries $corner] $cell]
        dict set found kind [dict get $cells $cell kind]
        dict set figures $corner $found
    }
    set other [shape [dict get $figures ss]]
    dict for {what value} [shape [dict get $figures tt]] {
        if {[dict get $other $what] ne $value} {
            error "$cell: the $what differs between [dict get $libraries tt path] and [dict get $libraries ss path]"
        }
    }
    return $figures
}

proc afra_datasheet::generate {lib_dir lef_dir values_path output_dir names} {
    variable cells
    variable corners
    if {![llength $names]} {
        set names [dict keys $cells]
    }
    foreach name $names {
        if {![dict exists $cells $name]} {
            error "unknown cell $name (the datasheets cover [join [dict keys $cells] {, }])"
        }
    }

    # Read every input before writing anything
    set libraries [dict create]
    foreach {corner file} $corners {
        dict set libraries $corner [library [file join $lib_dir $file]]
    }
    set tt [dict get $libraries tt]
    set ss [dict get $libraries ss]
    if {[dict get $tt thresholds] ne [dict get $ss thresholds]} {
        error "[dict get $ss path] measures delay or slew at other thresholds than [dict get $tt path]"
    }
    set values [read_values $values_path]
    set pages [dict create]
    foreach name $names {
        set lef [read_lef [file join $lef_dir $name.lef] $name]
        set figures [both_corners $name $libraries]
        set hysteresis ""
        if {[dict get $cells $name kind] eq "threshold"} {
            set hysteresis [hysteresis $values $name]
        }
        dict set pages $name [page $name $libraries $lef $figures $hysteresis]
    }

    # Write each page under a temporary name first
    file mkdir $output_dir
    dict for {name text} $pages {
        set path [file join $output_dir $name.md]
        set chan [open $path.tmp w]
        fconfigure $chan -translation lf -encoding utf-8
        if {[catch {
            puts -nonewline $chan $text
            close $chan
        } message]} {
            catch {close $chan}
            file delete $path.tmp
            error "$path: $message"
        }
        file rename -force $path.tmp $path
        puts "wrote $path"
    }
}

proc afra_datasheet::main {arguments} {
    if {[llength $arguments] < 4} {
        puts stderr "usage: tclsh study/datasheets.tcl LIB_DIR LEF_DIR VALUES_CSV OUTPUT_DIR \[CELL ...\]"
        exit 2
    }
    set names [lassign $arguments lib_dir lef_dir values output_dir]
    if {[catch {generate $lib_dir $lef_dir $values $output_dir $names} message]} {
        puts stderr "datasheets: $message"
        exit 1
    }
}

if {[info script] eq $::argv0} {
    afra_datasheet::main $argv
}
