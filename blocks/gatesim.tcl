#!/usr/bin/env tclsh
# Adder gate-level simulation

namespace eval afra_gatesim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bench adder4_tb
    variable wavefronts 512
    variable kinds {timeouts sums exclusion rises falls unknown}
    variable shown 20
}

# Refuse the input, which main reports with exit code 2
proc afra_gatesim::refuse {message} {
    return -code error -errorcode {AFRA GATESIM INPUT} $message
}

proc afra_gatesim::slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc afra_gatesim::spit {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc afra_gatesim::cell_models {} {
    variable root
    set models [lsort [glob -nocomplain -directory [file join $root cells] -type f */*.v]]
    if {![llength $models]} {
        refuse "no cell models in [file join $root cells]"
    }
    return $models
}

# Compile the cells, the netlist and the testbench into one vvp image
proc afra_gatesim::compile {netlist top rundir} {
    variable root
    variable bench
    if {![file isfile $netlist] || ![file readable $netlist]} {
        refuse "no netlist $netlist"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $top]} {
        refuse "top module '$top' is not a Verilog name"
    }
    if {[auto_execok iverilog] eq ""} {
        refuse "iverilog is not on the path"
    }
    set models [cell_models]
    file mkdir $rundir
    set image [file join $rundir $bench.vvp]
    set log [file join $rundir iverilog.log]
    file delete $image $log

    # List the netlist after the cells so that it takes their timescale,
    # because write_verilog gives it none. Icarus drops specify delays
    # without -gspecify.
    set command [list iverilog -g2012 -gspecify -Wall -Wno-timescale -DADDER=$top -s $bench -o $image \
        {*}$models $netlist [file join $root blocks $bench.v]]
    puts "gatesim: compiling [llength $models] cell models, [file tail $netlist] and $bench.v as $top"
    set code [catch {exec {*}$command 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    spit $log $output\n
    if {[string trim $output] ne ""} {
        foreach line [split [string trim $output] \n] {
            puts "  $line"
        }
    }
    if {$code || ![file isfile $image]} {
        refuse "iverilog could not compile [file tail $netlist] (see $log)"
    }
    return $image
}

# Run the image in the run folder and return its log
proc afra_gatesim::simulate {image rundir} {
    variable bench
    if {[auto_execok vvp] eq ""} {
        refuse "vvp is not on the path"
    }
    set log [file join $rundir $bench.log]
    file delete $log
    puts "gatesim: running vvp in $rundir"
    set here [pwd]
    cd $rundir
    set code [catch {exec vvp -n $image > $log 2>@1} message]
    cd $here
    if {$code} {
        refuse "vvp did not finish: [lindex [split $message \n] 0] (see $log)"
    }
    if {![file isfile $log]} {
        refuse "vvp wrote no log $log"
    }
    return [slurp $log]
}

# Read the testbench's error lines and summary, and refuse a log that
# does not account for every wavefront and every error
proc afra_gatesim::parse {text} {
    variable bench
    variable wavefronts
    variable kinds
    set summaries [regexp -all -inline -line "^$bench: summary\[^\n\]*" $text]
    if {![llength $summaries]} {
        refuse "no summary line in the simulation log"
    }
    if {[llength $summaries] > 1} {
        refuse "[llength $summaries] summary lines in the simulation log"
    }
    set summary [string trimright [lindex $summaries 0]]
    set number {(0|[1-9][0-9]*)}
    set pattern "^$bench: summary data $number null $number errors $number"
    foreach kind $kinds {
        append pattern " $kind $number"
    }
    append pattern "$"
    if {![regexp $pattern $summary -> data null errors {*}$kinds]} {
        refuse "garbled summary line '$summary'"
    }
    if {$data != $wavefronts || $null != $wavefronts} {
        refuse "summary gives $data DATA and $null NULL wavefronts, not $wavefronts of each"
    }

    # Check the counts against each other and the error lines
    set total 0
    set counts [dict create]
    foreach kind $kinds {
        incr total [set $kind]
        dict set counts $kind [set $kind]
    }
    if {$total != $errors} {
        refuse "summary counts $errors errors but its kinds add up to $total"
    }
    set lines [regexp -all -inline -line "^$bench: error \[^\n\]*" $text]
    if {[llength $lines] != $errors} {
        refuse "summary counts $errors errors but the log has [llength $lines] error lines"
    }
    return [dict create data $data null $null errors $errors counts $counts lines $lines]
}

proc afra_gatesim::run {netlist {top adder4_static} {rundir ""}} {
    variable root
    variable bench
    if {$rundir eq ""} {
        set rundir [file join $root build gatesim $top]
    }
    set netlist [file normalize $netlist]
    set rundir [file normalize $rundir]
    set image [compile $netlist $top $rundir]
    set result [parse [simulate $image $rundir]]
    dict set result log [file join $rundir $bench.log]
    return $result
}

# Final line and exit code of a result
proc afra_gatesim::verdict {result} {
    variable shown
    set errors [dict get $result errors]
    set data [dict get $result data]
    puts "gatesim: [dict get $result data] DATA and [dict get $result null] NULL wavefronts, $errors errors"
    if {!$errors} {
        return [list 0 "GATESIM PASS $data wavefronts"]
    }
    set lines [dict get $result lines]
    foreach line [lrange $lines 0 $shown-1] {
        puts "  $line"
    }
    if {[llength $lines] > $shown} {
        puts "  and [expr {[llength $lines] - $shown}] more in [dict get $result log]"
    }
    set parts {}
    dict for {kind count} [dict get $result counts] {
        if {$count} {
            lappend parts "$kind $count"
        }
    }
    return [list 1 "GATESIM FAIL $errors errors in $data wavefronts ([join $parts {, }])"]
}

proc afra_gatesim::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        puts "usage: tclsh blocks/gatesim.tcl NETLIST \[TOP\] \[RUNDIR\]"
        puts "GATESIM FAIL bad arguments"
        return 2
    }
    lassign $arguments netlist top rundir
    if {$top eq ""} {
        set top adder4_static
    }
    if {[catch {run $netlist $top $rundir} result options]} {
        if {[dict get $options -errorcode] ne {AFRA GATESIM INPUT}} {
            puts "gatesim: [dict get $options -errorinfo]"
        }
        puts "GATESIM FAIL bad input: $result"
        return 2
    }
    lassign [verdict $result] code line
    puts $line
    return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [afra_gatesim::main $argv]
}
