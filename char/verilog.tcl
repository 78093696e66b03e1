#!/usr/bin/env tclsh
# Verilog cell models

namespace eval afra_verilog {
    variable dir [file dirname [file normalize [info script]]]

    # Point of the specify delays, in ns and pF
    variable slew 0.0966
    variable load 0.0234
}
source [file join $afra_verilog::dir model.tcl]
source [file join $afra_verilog::dir liberty_reader.tcl]

# Checked index points and values of a delay table group
proc afra_verilog::table {group} {
    set table [dict create]
    foreach key {index_1 index_2 values} {
        set item [afra_lib::item $group complex $key]
        if {$item eq ""} {
            error "no $key"
        }
        set rows {}
        foreach row [dict get $item arguments] {
            lappend rows [afra_lib::numbers $row ""]
        }
        if {$key eq "values"} {
            set values $rows
        } elseif {[llength $rows] != 1} {
            error "$key holds [llength $rows] lists of points"
        } else {
            dict set table $key [lindex $rows 0]
        }
    }
    set count1 [llength [dict get $table index_1]]
    set count2 [llength [dict get $table index_2]]
    if {[llength $values] != $count1} {
        error "the table should hold $count1 rows, not [llength $values]"
    }
    set number 0
    foreach row $values {
        incr number
        if {[llength $row] != $count2} {
            error "row $number should hold $count2 values, not [llength $row]"
        }
    }
    dict set table values $values
    return $table
}

# Units and output timing groups of every cell in a Liberty file
proc afra_verilog::read_liberty {path} {
    set root [afra_lib::read_liberty $path]
    set library [dict create units {} cells {}]
    set time [afra_lib::attribute $root time_unit]
    if {$time ne ""} {
        dict set library units time $time
    }
    set load [afra_lib::item $root complex capacitive_load_unit]
    if {$load ne ""} {
        dict set library units load [string tolower [join [dict get $load arguments] ,]]
    }

    foreach group [afra_lib::children $root cell] {
        set cell [lindex [dict get $group arguments] 0]
        if {[dict exists $library cells $cell]} {
            error "$path line [dict get $group line]: cell $cell appears twice"
        }
        set timings {}
        foreach pin_group [afra_lib::children $group pin] {
            set pin [lindex [dict get $pin_group arguments] 0]
            foreach timing_group [afra_lib::children $pin_group timing] {
                set related [afra_lib::attribute $timing_group related_pin]
                set type [afra_lib::attribute $timing_group timing_type]
                if {$type eq ""} {
                    set type combinational
                }
                set timing [dict create pin $pin related $related type $type tables {}]
                foreach edge {cell_rise cell_fall} {
                    set table_group [afra_lib::item $timing_group group $edge]
                    if {$table_group eq ""} continue
                    if {[catch {table $table_group} result]} {
                        error "$path line [dict get $table_group line]: cell $cell, pin $pin: $edge of related pin $related: $result"
                    }
                    dict set timing tables $edge $result
                }
                lappend timings $timing
            }
        }
        dict set library cells $cell $timings
    }
    return $library
}

proc afra_verilog::position {points value} {
    set index 0
    foreach point $points {
        if {abs($point - $value) <= 1e-6 * abs($value)} {
            return $index
        }
        incr index
    }
    return -1
}

# Table entry at the index point of the given slew and load
proc afra_verilog::entry {table slew load} {
    set row [position [dict get $table index_1] $slew]
    if {$row < 0} {
        error "no index_1 point at $slew"
    }
    set column [position [dict get $table index_2] $load]
    if {$column < 0} {
        error "no index_2 point at $load"
    }
    return [lindex [dict get $table values] $row $column]
}

# Rise and fall delay from every input of a cell to its output
proc afra_verilog::delays {library path cell} {
    variable slew
    variable load
    if {![dict exists $library cells $cell]} {
        error "$path: no cell $cell"
    }
    set output [afra_model::get $cell output]
    set pins [afra_model::pins $cell]
    set timings [dict get $library cells $cell]
    foreach timing $timings {
        if {[dict get $timing pin] eq $output && [dict get $timing related] ni $pins} {
            error "$path: cell $cell, pin $output: timing related to '[dict get $timing related]', which is no input of the model"
        }
    }

    set result {}
    foreach related $pins {
        # gather both edges, whichever group holds them
        set found [dict create]
        foreach timing $timings {
            if {[dict get $timing pin] ne $output || [dict get $timing related] ne $related} continue
            dict for {edge table} [dict get $timing tables] {
                if {[dict exists $found $edge]} {
                    error "$path: cell $cell, pin $output: two $edge tables for related pin $related"
                }
                dict set found $edge $table
            }
        }

        set pair {}
        foreach edge {cell_rise cell_fall} {
            if {![dict exists $found $edge]} {
                error "$path: cell $cell, pin $output: no $edge for related pin $related"
            }
            if {[catch {entry [dict get $found $edge] $slew $load} value]} {
                error "$path: cell $cell, pin $output: $edge of related pin $related: $value"
            }
            lappend pair $value
        }
        lappend result $related $pair
    }
    return $result
}

# State-holding primitive of a threshold gate
proc afra_verilog::primitive {cell} {
    set output [afra_model::get $cell output]
    set pins [afra_model::pins $cell]
    set lines {}
    lappend lines "primitive ${cell}_state ($output, [join $pins {, }]);"
    lappend lines "  output $output;"
    lappend lines "  reg $output;"
    lappend lines "  input [join $pins {, }];"
    lappend lines "  initial $output = 1'b0;"
    lappend lines "  table"
    lappend lines "  // [join $pins] : $output : $output+"
    foreach row [afra_model::merged_statetable $cell] {
        lassign $row values next
        set inputs [string map {L 0 H 1 - ?} [join $values]]
        lappend lines "     $inputs : ? : [string map {L 0 H 1 N -} $next];"
    }
    lappend lines "  endtable"
    lappend lines "endprimitive"
    return $lines
}

# Text of one cell's model
proc afra_verilog::model {library path cell} {
    set kind [afra_model::get $cell kind]
    set lines [list "// Generated by char/verilog.tcl from [file tail $path]; do not edit." "`timescale 1ns/1ps"]
    if {$kind eq "physical"} {
        lappend lines "`celldefine" "module $cell ();" "endmodule" "`endcelldefine"
        return "[join $lines \n]\n"
    }

    set output [afra_model::get $cell output]
    set pins [afra_model::pins $cell]
    set delays [delays $library $path $cell]
    if {$kind eq "threshold"} {
        lappend lines {*}[primitive $cell]
    }
    lappend lines "`celldefine"
    lappend lines "module $cell ([join $pins {, }], $output);"
    lappend lines "  input [join $pins {, }];"
    lappend lines "  output $output;"
    switch -- $kind {
        inverter {
            lappend lines "  not ($output, [lindex $pins 0]);"
        }
        threshold {
            lappend lines "  ${cell}_state state ($output, [join $pins {, }]);"
        }
        default {
            error "cell $cell of kind $kind has no Verilog form"
        }
    }
    lappend lines "  specify"
    dict for {pin pair} $delays {
        lassign $pair rise fall
        lappend lines [format "    (%s => %s) = (%.4f, %.4f);" $pin $output $rise $fall]
    }
    lappend lines "  endspecify"
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return "[join $lines \n]\n"
}

# Write every cell's model, or none if one of them fails
proc afra_verilog::generate {path outdir} {
    set library [read_liberty $path]
    set units [dict get $library units]
    if {![dict exists $units time] || [dict get $units time] ne "1ns"} {
        error "$path: the time unit must be 1ns"
    }
    if {![dict exists $units load] || [dict get $units load] ne "1,pf"} {
        error "$path: the capacitive load unit must be (1, pf)"
    }

    set texts [dict create]
    foreach cell [afra_model::names] {
        if {![dict exists $library cells $cell]} {
            error "$path: no cell $cell"
        }
        dict set texts $cell [model $library $path $cell]
    }

    # write under temporary names, then rename them all
    file mkdir $outdir
    set temporary {}
    try {
        dict for {cell text} $texts {
            set name [file join $outdir $cell.v.tmp]
            lappend temporary $name
            set out [open $name w]
            puts -nonewline $out $text
            close $out
        }
    } on error {message} {
        catch {close $out}
        file delete {*}$temporary
        error "cannot write the models to $outdir: $message"
    }
    set written {}
    foreach name $temporary {
        file rename -force $name [file rootname $name]
        lappend written [file rootname $name]
    }
    return $written
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY OUTDIR"
        exit 2
    }
    lassign $argv liberty outdir
    puts "reading $liberty"
    if {[catch {afra_verilog::generate $liberty $outdir} result]} {
        puts stderr "afra: $result"
        exit 1
    }
    foreach name $result {
        puts "wrote $name"
    }
}
