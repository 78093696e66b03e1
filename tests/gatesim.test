# Adder gate-level simulation tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root blocks gatesim.tcl]
source [file join $root blocks library_block.tcl]

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_gatesim]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

set routed_relative [file join build flow adder4_static adder4_static.v]
set schematic [file join $root blocks adder4_static.v]

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc spit {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Copy the routed netlist, which make test builds before the suites run
proc routed_copy {} {
    global root routed_relative
    set source [file join $root $routed_relative]
    if {![file isfile $source]} {
        error "no routed netlist $routed_relative; make test builds it first"
    }
    set dir [makeDirectory copy.[incr ::copies]]
    file mkdir [file join $dir [file dirname $routed_relative]]
    set path [file join $dir $routed_relative]
    file copy $source $path
    return [list $dir $path]
}
set copies 0

# Run the check in a run folder of its own
proc gatesim {netlist label {top adder4_static}} {
    global root
    set rundir [makeDirectory run.[incr ::runs]]
    puts "  gatesim on the $label"
    set started [clock milliseconds]
    set code [catch {exec [info nameofexecutable] [file join $root blocks gatesim.tcl] $netlist $top $rundir 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            error "gatesim.tcl did not exit: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
    }
    puts "  exit $status after [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s: [lindex [split $output \n] end]"
    return [list $status $output]
}
set runs 0

proc last_line {output} {
    return [lindex [split [string trimright $output] \n] end]
}

# Count of one kind in a FAIL line, 0 where the kind is not listed
proc kind_count {line kind} {
    if {[regexp "\[(, \]$kind (\\d+)" $line -> count]} {
        return $count
    }
    return 0
}

# Made-up testbench log
proc made_log {summary {errors {}}} {
    set lines [list "adder4_tb: 512 wavefronts, waits of at most 2000 steps of 0.010 ns"]
    foreach error $errors {
        lappend lines "adder4_tb: error at 20.000 ns, wavefront 3 (0 + 1 + 1): $error"
    }
    lappend lines "adder4_tb: summary $summary" "blocks/adder4_tb.v:174: \$finish called at 1888360 (1ps)"
    return [join $lines \n]\n
}
set clean "data 512 null 512 errors 0 timeouts 0 sums 0 exclusion 0 rises 0 falls 0 unknown 0"

# Good netlists
test routed-passes "the routed netlist passes all 512 wavefronts" -body {
    lassign [routed_copy] dir path
    lassign [gatesim $path "routed netlist"] status output
    list $status [last_line $output]
} -result {0 {GATESIM PASS 512 wavefronts}}

test library-block-passes "the routed library block passes all 512 wavefronts with every spare in place" -body {
    set path [file join $root build flow library_block library_block.v]
    if {![file isfile $path]} {
        error "no routed library block; make test builds it first"
    }
    set text [slurp $path]
    set placed [lmap cell $afra_library_block::spares {regexp "\\m$cell\\s+spare_$cell\\s*\\(" $text}]
    lassign [gatesim $path "routed library block" library_block] status output
    list $status [last_line $output] [lsort -unique $placed]
} -result {0 {GATESIM PASS 512 wavefronts} 1}

test schematic-passes "the schematic netlist passes all 512 wavefronts" -body {
    lassign [gatesim $schematic "schematic netlist"] status output
    list $status [last_line $output]
} -result {0 {GATESIM PASS 512 wavefronts}}

# Broken netlists
test rails-swapped "the routed netlist with bit 0's carry rails swapped fails with errors counted" -body {
    lassign [routed_copy] dir path
    exec patch -s -p1 -d $dir -i [file join $root tests faults routed_rails_swapped.patch]
    lassign [gatesim $path "routed netlist with rails swapped"] status output
    set line [last_line $output]
    list $status [regexp {^GATESIM FAIL ([1-9][0-9]*) errors in 512 wavefronts} $line] \
        [expr {[kind_count $line sums] > 0}] [expr {[kind_count $line rises] > 0}]
} -result {1 1 1 1}

test ki-cut "a register with its KI input cut fails by time-out" -body {
    lassign [routed_copy] dir path
    exec patch -s -p1 -d $dir -i [file join $root tests faults routed_ki_cut.patch]
    lassign [gatesim $path "routed netlist with a KI input cut"] status output
    set line [last_line $output]
    list $status [regexp {^GATESIM FAIL [1-9][0-9]* errors in 512 wavefronts} $line] [expr {[kind_count $line timeouts] > 0}]
} -result {1 1 1}

test rst-tied-low "a register whose RST is tied low keeps its DATA through the reset and fails" -body {
    lassign [routed_copy] dir path
    exec patch -s -p1 -d $dir -i [file join $root tests faults routed_rst_tied_low.patch]
    lassign [gatesim $path "routed netlist with one RST tied low"] status output
    list $status [last_line $output] [regexp {error at [0-9.]+ ns, reset: outputs not NULL after reset} $output]
} -result {1 {GATESIM FAIL 1 errors in 512 wavefronts (timeouts 1)} 1}

test missing-netlist "a missing netlist is bad input" -body {
    lassign [gatesim [file join [temporaryDirectory] none.v] "missing netlist"] status output
    list $status [last_line $output]
} -match glob -result {2 {GATESIM FAIL bad input: no netlist *none.v}}

test garbled-netlist "a netlist that does not compile is bad input" -body {
    set path [makeFile {} garbled.v]
    spit $path [string map {"endmodule" "afra_th23s_1 fa9_co1 (.A(X1\[0\]), .B(;\nendmodule"} [slurp $schematic]]
    lassign [gatesim $path "garbled netlist"] status output
    list $status [last_line $output]
} -result {2 {GATESIM FAIL bad input: iverilog could not compile garbled.v (see *iverilog.log)}} -match glob

# Simulation logs
test parse-clean "a clean summary is read" -body {
    set result [afra_gatesim::parse [made_log $clean]]
    list [dict get $result data] [dict get $result null] [dict get $result errors] [lindex [afra_gatesim::verdict $result] 1]
} -result {512 512 0 {GATESIM PASS 512 wavefronts}}

test parse-errors "counted errors give a fail with their kinds" -body {
    set log [made_log "data 512 null 512 errors 2 timeouts 0 sums 1 exclusion 0 rises 1 falls 0 unknown 0" \
        {"S1[0] rises but bit 0 of the sum is 0" "sum is 5, not 4"}]
    set result [afra_gatesim::parse $log]
    dict set result log none.log
    afra_gatesim::verdict $result
} -result {1 {GATESIM FAIL 2 errors in 512 wavefronts (sums 1, rises 1)}}

test parse-no-summary "a log without a summary is refused" -body {
    afra_gatesim::parse "adder4_tb: 512 wavefronts, waits of at most 2000 steps of 0.010 ns\n"
} -returnCodes error -result {no summary line in the simulation log}

test parse-garbled "a garbled summary is refused" -body {
    afra_gatesim::parse [made_log "data 512 null 512 errors 0 timeouts 0 sums x exclusion 0 rises 0 falls 0 unknown 0"]
} -returnCodes error -match glob -result {garbled summary line *}

test parse-cut-short "a summary that stops early is refused" -body {
    afra_gatesim::parse [made_log "data 512 null 512 errors 0 timeouts 0"]
} -returnCodes error -match glob -result {garbled summary line *}

test parse-short-run "a summary of fewer than 512 wavefronts is refused" -body {
    afra_gatesim::parse [made_log "data 512 null 511 errors 0 timeouts 0 sums 0 exclusion 0 rises 0 falls 0 unknown 0"]
} -returnCodes error -result {summary gives 512 DATA and 511 NULL wavefronts, not 512 of each}

test parse-two-summaries "two summary lines are refused" -body {
    afra_gatesim::parse [made_log $clean][made_log $clean]
} -returnCodes error -result {2 summary lines in the simulation log}

test parse-kinds "kinds that do not add up to the error count are refused" -body {
    afra_gatesim::parse [made_log "data 512 null 512 errors 1 timeouts 0 sums 0 exclusion 0 rises 0 falls 0 unknown 0" {"sum is 5, not 4"}]
} -returnCodes error -result {summary counts 1 errors but its kinds add up to 0}

test parse-lines "error lines that the summary does not count are refused" -body {
    afra_gatesim::parse [made_log $clean {"sum is 5, not 4"}]
} -returnCodes error -result {summary counts 0 errors but the log has 1 error lines}

test vvp-crash "an image that vvp cannot run is refused" -body {
    set dir [makeDirectory crash]
    set image [makeFile "garbage" junk.vvp $dir]
    afra_gatesim::simulate $image $dir
} -returnCodes error -match glob -result {vvp did not finish: *}

cleanupTests
