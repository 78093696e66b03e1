# Verilog model tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char verilog.tcl]
set small [file join $root tests cases verilog_small.lib]

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_verilog]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

proc slurp {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

proc spit {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# A delay table in the writer's layout, at the depth of a timing group
proc table_text {group template index1 index2 rows} {
    set quoted {}
    foreach row $rows {
        lappend quoted "            \"[join $row {, }]\""
    }
    return [join [list \
        "        $group ($template) \{" \
        "          index_1 (\"[join $index1 {, }]\");" \
        "          index_2 (\"[join $index2 {, }]\");" \
        "          values ( \\" \
        "[join $quoted ", \\\n"] \\" \
        "          );" \
        "        \}"] \n]
}

# Write a copy of the small library with substitutions, each of which must match
proc variant {map} {
    global small
    set text [slurp $small]
    foreach {from to} $map {
        if {[string first $from $text] < 0} {
            error "'$from' is not in $small"
        }
    }
    set path [makeFile {} verilog_[incr ::variants].lib]
    spit $path [string map $map $text]
    return $path
}
set variants 0

# Run the generator as a command into a fresh directory
proc run {liberty} {
    global root
    set dir [makeDirectory out.[incr ::runs]]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root char verilog.tcl] $liberty $dir 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    puts "  generated from [file tail $liberty]: exit $status"
    set files [lsort [glob -nocomplain -tails -directory $dir *]]
    return [list $status $output $files $dir]
}
set runs 0

proc specify {dir cell} {
    set lines {}
    foreach line [split [slurp [file join $dir $cell.v]] \n] {
        if {[string match "*=>*" $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Vector that drives Z to a value from either state, with the most pins high for 1 and the fewest for 0
proc forcing {cell value} {
    set candidates {}
    foreach vector [afra_model::vectors [afra_model::pins $cell]] {
        if {[afra_model::next $cell $vector 0] != $value || [afra_model::next $cell $vector 1] != $value} continue
        set ones [tcl::mathop::+ {*}[dict values $vector]]
        lappend candidates [list [expr {$value ? -$ones : $ones}] $vector]
    }
    return [lindex [lsort -integer -index 0 $candidates] 0 1]
}

# Change one pin at a time towards a goal, recording the model's Z after each change
proc move {cell goal} {
    upvar vector vector z z steps steps
    foreach pin [afra_model::pins $cell] {
        if {[dict get $vector $pin] == [dict get $goal $pin]} continue
        dict set vector $pin [dict get $goal $pin]
        set z [afra_model::next $cell $vector $z]
        lappend steps [list $vector $z]
    }
}

# Steps that apply every vector from every resting state
proc walk {cell} {
    set output [afra_model::get $cell output]
    set vectors [afra_model::vectors [afra_model::pins $cell]]
    set vector [lindex $vectors 0]
    set z [afra_model::next $cell $vector 0]
    set steps [list [list $vector $z]]
    foreach state [afra_model::states $cell] {
        set value [dict get $state $output]
        set rest [dict remove $state $output]
        foreach target $vectors {
            move $cell [forcing $cell $value]
            move $cell $rest
            if {$z != $value} {
                error "the walk does not reach state $state of $cell"
            }
            move $cell $target
        }
    }
    return $steps
}

# Simulate a cell's Verilog model along the walk and count where Z differs from the logic model
proc simulate {cell model} {
    set dir [makeDirectory sim.[incr ::sims]]
    set pins [afra_model::pins $cell]
    set output [afra_model::get $cell output]
    set width [llength $pins]
    set steps [walk $cell]

    # write the steps as input bits followed by Z
    set lines {}
    foreach step $steps {
        lassign $step vector z
        lappend lines "[join [dict values $vector] {}]$z"
    }
    spit [file join $dir steps.mem] "[join $lines \n]\n"

    # write the testbench
    set ports {}
    set bit $width
    foreach pin $pins {
        lappend ports ".$pin\(inputs\[[incr bit -1]\])"
    }
    lappend ports ".$output\(Z)"
    set count [llength $steps]
    spit [file join $dir bench.v] [join [list \
        "`timescale 1ns/1ps" \
        "module bench;" \
        "  reg \[[expr {$width - 1}]:0\] inputs;" \
        "  wire Z;" \
        "  reg \[$width:0\] steps \[0:[expr {$count - 1}]\];" \
        "  integer i;" \
        "  integer errors;" \
        "  $cell dut ([join $ports {, }]);" \
        "  initial begin" \
        "    \$readmemb(\"[file join $dir steps.mem]\", steps);" \
        "    errors = 0;" \
        "    for (i = 0; i < $count; i = i + 1) begin" \
        "      inputs = steps\[i\]\[$width:1\];" \
        "      #1;" \
        "      if (Z !== steps\[i\]\[0\]) begin" \
        "        if (errors < 3)" \
        "          \$display(\"step %0d: inputs %b give Z = %b, the model %b\", i, inputs, Z, steps\[i\]\[0\]);" \
        "        errors = errors + 1;" \
        "      end" \
        "    end" \
        "    \$display(\"%0d steps, %0d errors\", $count, errors);" \
        "    \$finish;" \
        "  end" \
        "endmodule" \
        ""] \n]

    # compile and run
    set binary [file join $dir bench.vvp]
    exec iverilog -g2012 -o $binary [file join $dir bench.v] $model 2>@1
    set output [exec vvp -n $binary]
    if {![regexp {(\d+) steps, (\d+) errors} $output -> done errors]} {
        error "the testbench of $cell gave no summary: $output"
    }
    puts "  simulated [file tail [file dirname $model]]/[file tail $model]: $done steps, $errors errors"
    return [list $errors $output]
}
set sims 0

# Tables of the small library that the cases below rewrite
set inverter_rise [table_text cell_rise afra_delay_3x3 {0.0966 0.3294 1.263} {0.001 0.0108 0.0234} \
    {{0.0311 0.0368 0.0425} {0.0524 0.0581 0.0638} {0.0737 0.0794 0.0851}}]
set inverter_fall [table_text cell_fall afra_delay_3x3 {0.0966 0.3294 1.263} {0.001 0.0108 0.0234} \
    {{0.0187 0.0244 0.0301} {0.04 0.0457 0.0514} {0.0613 0.067 0.0727}}]
set weighted_fall [table_text cell_fall afra_delay_2x2 {0.0186 0.0966} {0.0234 0.18} \
    {{0.0738 0.0795} {0.0951 0.1008}}]

test verilog-files "the small library gives nine models that name it and compile" -body {
    lassign [run $small] status output files dir
    set inverter [split [slurp [file join $dir afra_inv_1.v]] \n]
    set tap [slurp [file join $dir afra_tap.v]]
    set paths {}
    foreach file $files {
        lappend paths [file join $dir $file]
    }
    exec iverilog -g2012 -o [file join $dir all.vvp] {*}$paths 2>@1
    list $status $files [lindex $inverter 0] [string match "*module afra_tap ();\nendmodule*" $tap]
} -result {0 {afra_fill_1.v afra_fill_2.v afra_inv_1.v afra_tap.v afra_th22n_1.v afra_th23s_1.v afra_th23ss_1.v afra_th34w2s_1.v afra_th34w2ss_1.v} {// Generated by char/verilog.tcl from verilog_small.lib; do not edit.} 1}

test verilog-point "the inverter's delays are its table entries at 0.0966 ns and 0.0234 pF" -body {
    lassign [run $small] status output files dir
    specify $dir afra_inv_1
} -result {{(A => Z) = (0.0425, 0.0301);}}

test verilog-point-by-value "index points in reverse order or at other positions give the same entries" -body {
    set reversed_rise [table_text cell_rise afra_delay_3x3 {1.263 0.3294 0.0966} {0.0234 0.0108 0.001} \
        {{0.0851 0.0794 0.0737} {0.0638 0.0581 0.0524} {0.0425 0.0368 0.0311}}]
    set reversed_fall [table_text cell_fall afra_delay_3x3 {1.263 0.3294 0.0966} {0.0234 0.0108 0.001} \
        {{0.0727 0.067 0.0613} {0.0514 0.0457 0.04} {0.0301 0.0244 0.0187}}]
    set liberty [variant [list $::inverter_rise $reversed_rise $::inverter_fall $reversed_fall]]
    lassign [run $liberty] status output files dir
    list [specify $dir afra_inv_1] [lindex [specify $dir afra_th34w2s_1] end]
} -result {{{(A => Z) = (0.0425, 0.0301);}} {(D => Z) = (0.1099, 0.0951);}}

test verilog-point-missing "a table without the 0.0234 pF point fails and writes nothing" -body {
    set shifted [table_text cell_fall afra_delay_3x3 {0.0966 0.3294 1.263} {0.001 0.0108 0.0243} \
        {{0.0187 0.0244 0.0301} {0.04 0.0457 0.0514} {0.0613 0.067 0.0727}}]
    lassign [run [variant [list $::inverter_fall $shifted]]] status output files
    list $status [string match "*verilog_*.lib: cell afra_inv_1, pin Z: cell_fall of related pin A: no index_2 point at 0.0234*" $output] $files
} -result {1 1 {}}

test verilog-reset-groups "RST rises from its combinational group and falls from its clear group" -body {
    set delays [afra_verilog::delays [afra_verilog::read_liberty $small] $small afra_th22n_1]
    lassign [run $small] status output files dir
    list [dict get $delays RST] [lindex [specify $dir afra_th22n_1] end]
} -result {{0.0849 0.0376} {(RST => Z) = (0.0849, 0.0376);}}

test verilog-no-liberty "a missing Liberty file fails and writes nothing" -body {
    lassign [run [file join [temporaryDirectory] afra_nothing.lib]] status output files
    list $status [string match "*no Liberty file *afra_nothing.lib*" $output] $files
} -result {1 1 {}}

test verilog-cell-missing "a library without afra_th23s_1 fails and writes nothing" -body {
    lassign [run [variant {{cell (afra_th23s_1)} {cell (afra_th23x_1)}}]] status output files
    list $status [string match "*verilog_*.lib: no cell afra_th23s_1*" $output] $files
} -result {1 1 {}}

test verilog-row-short "a values row short by one value fails and writes nothing" -body {
    set short [table_text cell_fall afra_delay_2x2 {0.0186 0.0966} {0.0234 0.18} {{0.0738} {0.0951 0.1008}}]
    lassign [run [variant [list $::weighted_fall $short]]] status output files
    list $status [string match "*verilog_*.lib line *: cell afra_th34w2s_1, pin Z: cell_fall of related pin D: row 1 should hold 2 values, not 1*" $output] $files
} -result {1 1 {}}

test verilog-not-a-number "a value that is not a number fails and writes nothing" -body {
    set garbled [table_text cell_fall afra_delay_2x2 {0.0186 0.0966} {0.0234 0.18} {{0.0738 0.0795} {0.0951 0.10O8}}]
    lassign [run [variant [list $::weighted_fall $garbled]]] status output files
    list $status [string match "*verilog_*.lib line *: cell afra_th34w2s_1, pin Z: cell_fall of related pin D: '0.10O8' is not a number*" $output] $files
} -result {1 1 {}}

test verilog-edge-missing "a related pin without its cell_fall fails and writes nothing" -body {
    set renamed [table_text fall_transition afra_delay_2x2 {0.0186 0.0966} {0.0234 0.18} {{0.0738 0.0795} {0.0951 0.1008}}]
    lassign [run [variant [list $::weighted_fall $renamed]]] status output files
    list $status [string match "*verilog_*.lib: cell afra_th34w2s_1, pin Z: no cell_fall for related pin D*" $output] $files
} -result {1 1 {}}

test verilog-udp-model "every logic cell's model follows the logic model from every resting state" -body {
    lassign [run $small] status output files dir
    set result {}
    foreach cell [afra_model::names] {
        if {[afra_model::get $cell kind] eq "physical"} continue
        lappend result $cell [lindex [simulate $cell [file join $dir $cell.v]] 0]
    }
    set result
} -result {afra_inv_1 0 afra_th22n_1 0 afra_th23s_1 0 afra_th34w2s_1 0 afra_th23ss_1 0 afra_th34w2ss_1 0}

test verilog-udp-corrupted "a primitive with one hold row turned into a clear row fails the check" -body {
    lassign [run $small] status output files dir
    set text [slurp [file join $dir afra_th23s_1.v]]
    set row "     1 0 0 : ? : -;"
    if {[string first $row $text] < 0} {
        error "no row '$row' in the generated afra_th23s_1.v"
    }
    set corrupted [file join [makeDirectory corrupted] afra_th23s_1.v]
    spit $corrupted [string map [list $row "     1 0 0 : ? : 0;"] $text]
    lassign [simulate afra_th23s_1 $corrupted] errors output
    list [expr {$errors > 0}] [string match "*inputs 100 give Z = 0, the model 1*" $output]
} -result {1 1}

cleanupTests
file delete -force $scratch
