# Cell builder and template refusal tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# Make a scratch project holding the template and one case script
proc scratch_project {name script {map {}}} {
    global root
    set dir [makeDirectory project.[incr ::projects]]
    file copy [file join $root tech] $dir
    file mkdir [file join $dir cells $name]
    set in [open $script r]
    set text [string map $map [read $in]]
    close $in
    set out [open [file join $dir cells $name $name.tcl] w]
    puts -nonewline $out $text
    close $out
    return $dir
}
set projects 0

proc build_in {dir args} {
    global root
    set here [pwd]
    cd $dir
    set code [catch {exec tclsh tech/build_cell.tcl {*}$args 2>@1} output]
    cd $here
    puts "  built [join $args] in [file tail $dir]: exit [expr {$code ? 1 : 0}]"
    return [list $code $output]
}

test pin-on-grid "a pin holding the Via1 pad at (0.48, 1.68) builds" -body {
    set dir [scratch_project pin_case [file join $cases pin_case.tcl] {@LOW@ 1.50 @HIGH@ 1.86}]
    lassign [build_in $dir pin_case] code output
    list $code [file exists [file join $dir build mag pin_case.mag]]
} -result {0 1}

test pin-off-grid "a pin 0.005 um short of the Via1 pad is refused" -body {
    set dir [scratch_project pin_case [file join $cases pin_case.tcl] {@LOW@ 1.58 @HIGH@ 1.86}]
    lassign [build_in $dir pin_case] code output
    list $code [string match "*pin A*covers no Via1 pad*" $output] [file exists [file join $dir build mag pin_case.mag]]
} -result {1 1 0}

test gate-inside "a gate ending 0.09 um from the top builds" -body {
    set dir [scratch_project gate_case [file join $cases gate_case.tcl] {@TOP@ 3.27 @LEFT@ 0.315}]
    lassign [build_in $dir gate_case] code output
    list $code [file exists [file join $dir build mag gate_case.mag]]
} -result {0 1}

test gate-past-edge "a gate ending 0.085 um from the top is refused" -body {
    set dir [scratch_project gate_case [file join $cases gate_case.tcl] {@TOP@ 3.275 @LEFT@ 0.315}]
    lassign [build_in $dir gate_case] code output
    list $code [string match "*poly*closer than 0.09 um to the top or bottom edge*" $output] [file exists [file join $dir build mag gate_case.mag]]
} -result {1 1 0}

test pmos-at-side "PMOS diffusion 0.18 um from the side builds" -body {
    set dir [scratch_project gate_case [file join $cases gate_case.tcl] {@TOP@ 3.27 @LEFT@ 0.18}]
    lassign [build_in $dir gate_case] code output
    list $code [file exists [file join $dir build mag gate_case.mag]]
} -result {0 1}

test pmos-past-side "PMOS diffusion 0.175 um from the side is refused" -body {
    set dir [scratch_project gate_case [file join $cases gate_case.tcl] {@TOP@ 3.27 @LEFT@ 0.175}]
    lassign [build_in $dir gate_case] code output
    list $code [string match "*PMOS diffusion*closer than 0.18 um to a side edge*" $output]
} -result {1 1}

test contact-caps-x "a contact with its end caps along x builds" -body {
    set dir [scratch_project contact_case [file join $cases contact_case.tcl] {@CAPS@ x}]
    lassign [build_in $dir contact_case] code output
    list $code [file exists [file join $dir build mag contact_case.mag]]
} -result {0 1}

test contact-caps-garbled "a contact with end caps along z is refused" -body {
    set dir [scratch_project contact_case [file join $cases contact_case.tcl] {@CAPS@ z}]
    lassign [build_in $dir contact_case] code output
    list $code [string match "*contact end caps run along x or y, not 'z'*" $output] [file exists [file join $dir build mag contact_case.mag]]
} -result {1 1 0}

test strap-at-side "Metal2 0.105 um from the side builds" -body {
    set dir [scratch_project strap_case [file join $cases strap_case.tcl] {@LEFT@ 0.105 @LONG@ x}]
    lassign [build_in $dir strap_case] code output
    list $code [file exists [file join $dir build mag strap_case.mag]]
} -result {0 1}

test strap-past-side "Metal2 0.1 um from the side is refused" -body {
    set dir [scratch_project strap_case [file join $cases strap_case.tcl] {@LEFT@ 0.10 @LONG@ x}]
    lassign [build_in $dir strap_case] code output
    list $code [string match "*metal2 from x = 0.10*closer than 0.105 um to a side edge*" $output] [file exists [file join $dir build mag strap_case.mag]]
} -result {1 1 0}

test via-long-y "a Via1 with its pads along y builds" -body {
    set dir [scratch_project strap_case [file join $cases strap_case.tcl] {@LEFT@ 0.105 @LONG@ y}]
    lassign [build_in $dir strap_case] code output
    list $code [file exists [file join $dir build mag strap_case.mag]]
} -result {0 1}

test via-long-garbled "a Via1 with pads along z is refused" -body {
    set dir [scratch_project strap_case [file join $cases strap_case.tcl] {@LEFT@ 0.105 @LONG@ z}]
    lassign [build_in $dir strap_case] code output
    list $code [string match "*Via1 pads run along x or y, not 'z'*" $output] [file exists [file join $dir build mag strap_case.mag]]
} -result {1 1 0}

test script-missing "a cell with no script fails with a clear error" -body {
    set dir [scratch_project gate_case [file join $cases gate_case.tcl] {@TOP@ 3.27 @LEFT@ 0.315}]
    lassign [build_in $dir afra_nothing_1] code output
    list $code [string match "*no cell script cells/afra_nothing_1/afra_nothing_1.tcl*" $output]
} -result {1 1}

test script-garbled "a cell script cut off in the middle fails with a clear error" -body {
    set dir [scratch_project garbled_case [file join $cases garbled_case.tcl]]
    lassign [build_in $dir garbled_case] code output
    list $code [string match "*cells/garbled_case/garbled_case.tcl*" $output] [file exists [file join $dir build mag garbled_case.mag]]
} -result {1 1 0}

test no-magic "a builder with no Magic on the path fails with a clear error" -body {
    set dir [scratch_project gate_case [file join $cases gate_case.tcl] {@TOP@ 3.27 @LEFT@ 0.315}]
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set code [catch {
        set here [pwd]
        cd $dir
        try {
            exec [info nameofexecutable] tech/build_cell.tcl gate_case 2>@1
        } finally {
            cd $here
        }
    } output]
    set ::env(PATH) $saved
    list $code [string match "*Magic*" $output]
} -result {1 1}

test no-arguments "the builder with no cell name prints its usage" -body {
    set dir [scratch_project gate_case [file join $cases gate_case.tcl] {@TOP@ 3.27 @LEFT@ 0.315}]
    lassign [build_in $dir] code output
    list $code [string match "usage:*" $output]
} -result {1 1}

cleanupTests
