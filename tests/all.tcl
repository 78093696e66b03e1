#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    puts "== [file tail $file]"
    set code [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file] gave no tcltest summary; counted as one failure"
        incr failed
        continue
    }
    if {$skip} {
        puts "[file tail $file] skipped $skip tests; a skip counts as a failure"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
