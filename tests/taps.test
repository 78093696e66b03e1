# Tap distance check tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set mags [file join $root build mag]
set checker [file join $root flow check_taps.tcl]
source $checker

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_taps]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

# Silence the row lines of checks run in this process
set afra_taps::channel [open [file join $scratch rows.log] w]

# Run the checker as the flow does and return its exit code and output
proc run_check {def args} {
    global checker mags
    set magdir [expr {[llength $args] ? [lindex $args 0] : $mags}]
    set code [catch {exec [info nameofexecutable] $checker $def $magdir {*}[lrange $args 1 end] 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts "  checked [join [list [file tail $def] {*}[lrange $args 1 end]]]: exit $code"
    return [list $code $output]
}

# Check a case in this process and return its result
proc worst_of {name {limit 20}} {
    global cases mags
    set def [afra_taps::read_def [file join $cases $name.def]]
    return [afra_taps::worst [afra_taps::place $def $mags] $limit]
}

proc row_worst {result row kind} {
    foreach entry [dict get $result rows] {
        if {[dict get $entry name] eq $row} {
            return [dict get $entry $kind]
        }
    }
    error "no row $row"
}

proc near {value expected {tolerance 0.01}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc last_line {output} {
    return [lindex [split [string trim $output] \n] end]
}

test masters-built "the layouts of the test masters are built" -body {
    set missing {}
    foreach master {afra_tap afra_fill_1 afra_fill_2 afra_inv_1} {
        if {![file isfile [file join $mags $master.mag]]} {
            lappend missing $master
        }
    }
    set missing
} -result {}

test layout-magscale "a layout at magscale 1 2 is read in half units" -body {
    set layout [afra_taps::read_mag [file join $mags afra_inv_1.mag]]
    list [dict get $layout box] [dict get $layout nwell] [dict get $layout pwell]
} -result {{0.0 0.0 1.44 3.36} {{0.0 1.74 1.44 3.67}} {{0.0 0.0 1.44 1.74}}}

test layout-tap-ties "the tap's tie rings and contacts read as one rect each" -body {
    set layout [afra_taps::read_mag [file join $mags afra_tap.mag]]
    list [dict get $layout ntie] [dict get $layout ptie]
} -result {{{0.24 1.98 0.72 2.5}} {{0.24 0.3 0.72 1.2}}}

test transform-orientations "a tap NWell placed N, S, FN and FS at (1, 3.36)" -body {
    set layout [afra_taps::read_mag [file join $mags afra_tap.mag]]
    set box [dict get $layout box]
    set rect [lindex [dict get $layout nwell] 0]
    lmap orient {N S FN FS} {afra_taps::transform $rect $box $orient 1.0 3.36}
} -result {{1.0 5.1 1.96 7.03} {1.0 3.05 1.96 4.98} {1.0 5.1 1.96 7.03} {1.0 3.05 1.96 4.98}}

# A tie 1 um to the side below y 1 and one 2 um to the side above y 3 are
# equally far at y = (2^2 + 3^2 - 1^2 - 1^2) / (2 * (3 - 1)) = 2.75, where
#   d^2 = 1^2 + 1.75^2 = 2^2 + 0.25^2 = 4.0625
test column-crossing "the worst height of a column lies between a tie below and one above" -body {
    afra_taps::column 3.0 0.0 4.0 {0.0 0.0 2.0 1.0 0.0 3.0 1.0 4.0}
} -result {4.0625 2.75}

test inside-limit "taps 84 sites apart pass at 20 um" -body {
    lassign [run_check [file join $cases taps_inside.def]] code output
    list $code [last_line $output]
} -result {0 {TAPS PASS worst 19.939 um at (20.640, 3.360) in ROW_0}}

test outside-limit "taps 85 sites apart fail at 20 um" -body {
    lassign [run_check [file join $cases taps_outside.def]] code output
    list $code [string match "TAPS FAIL worst 20.178 um at (20.880, 3.360) in ROW_0 (nwell), 2 stretches past 20 um:*" [last_line $output]] \
        [string match *PASS* $output]
} -result {1 1 0}

test limit-edge "the inside case passes at 19.94 um and fails at 19.93 um" -body {
    lassign [run_check [file join $cases taps_inside.def] $mags 19.94] pass_code pass_output
    lassign [run_check [file join $cases taps_inside.def] $mags 19.93] fail_code fail_output
    list $pass_code [string match "TAPS PASS*" [last_line $pass_output]] \
        $fail_code [string match "TAPS FAIL*" [last_line $fail_output]]
} -result {0 1 1 1}

# Taps at x 0 and 40.32 put their tie edges at 0.72 and 40.56 (tie rect
# 0.24 to 0.72 in the cell), so x = 20.64 is 19.92 from both. The NWell
# tie spans y 1.98 to 2.50 and the clipped NWell y 1.74 to 3.36, so the
# top edge is farthest, 3.36 - 2.50 = 0.86 away.
#   d = sqrt(19.92^2 + 0.86^2) = sqrt(396.8064 + 0.7396) = sqrt(397.5460) = 19.9386 um
test hand-calculation "the worst NWell point of the inside case matches the hand figure" -body {
    lassign [row_worst [worst_of taps_inside] ROW_0 nwell] d x y
    list [near $d 19.9386] [near $x 20.64] [near $y 3.36]
} -result {1 1 1}

test no-taps "a block without taps fails" -body {
    lassign [run_check [file join $cases taps_none.def]] code output
    list $code [string match "TAPS FAIL the block has no well ties*" [last_line $output]] [string match *PASS* $output]
} -result {1 1 0}

test order-wide-first "the wide row gives the worst when it is the first row" -body {
    set result [worst_of taps_order_ab]
    lassign [dict get $result worst] d x y row kind
    list [near $d 19.9386] $row $kind [near $y 3.36] [near [lindex [row_worst $result ROW_NARROW nwell] 0] 5.1128]
} -result {1 ROW_WIDE nwell 1 1}

test order-wide-last "the wide row gives the worst when it is the last row" -body {
    set result [worst_of taps_order_ba]
    lassign [dict get $result worst] d x y row kind
    list [near $d 19.9386] $row $kind [near $y 6.72] [near [lindex [row_worst $result ROW_NARROW nwell] 0] 5.1128]
} -result {1 ROW_WIDE nwell 1 1}

# The empty site at x 1.92 to 2.40 cuts the NWell, so the point at x 2.40
# can use only the right tap's tie at 12.24.
#   d = sqrt(9.84^2 + 0.86^2) = 9.8775 um
# Through the gap the left tie would be sqrt(1.68^2 + 0.86^2) = 1.89 um away.
test gap-nwell "an NWell cut by a gap counts only the tie on its own side" -body {
    lassign [row_worst [worst_of taps_gap] ROW_0 nwell] d x y
    list [near $d 9.8775] [near $x 2.40] [near $y 3.36]
} -result {1 1 1}

test gap-substrate "a gap leaves the substrate whole" -body {
    set gap [lindex [row_worst [worst_of taps_gap] ROW_0 substrate] 0]
    set whole [lindex [row_worst [worst_of taps_nogap] ROW_0 substrate] 0]
    list [near $gap 5.7853] [near $whole 5.7853]
} -result {1 1}

test gap-verdict "at 8 um the cut row fails and the whole row passes" -body {
    lassign [run_check [file join $cases taps_gap.def] $mags 8] gap_code gap_output
    lassign [run_check [file join $cases taps_nogap.def] $mags 8] whole_code whole_output
    list $gap_code [string match "TAPS FAIL*ROW_0 nwell 9.878 um at (2.400, 3.360)*" [last_line $gap_output]] \
        $whole_code [last_line $whole_output]
} -result {1 1 0 {TAPS PASS worst 5.824 um at (6.480, 3.360) in ROW_0}}

# The FS row shares the NWell of the N row below it across VDD. Its NWell
# reaches y 4.98, 2.48 above the tie, halfway between ties 10.08 apart.
#   d = sqrt(5.04^2 + 2.48^2) = 5.6171 um
test shared-nwell "an FS row without taps uses the ties of the N row below" -body {
    lassign [row_worst [worst_of taps_shared] ROW_1 nwell] d x y
    list [near $d 5.6171] [near $x 5.76] [near $y 4.98]
} -result {1 1 1}

test missing-def "a missing DEF is refused" -body {
    lassign [run_check [file join $scratch absent.def]] code output
    list $code [string match "TAPS ERROR DEF *absent.def does not exist*" $output] [string match *PASS* $output]
} -result {2 1 0}

test missing-magdir "a missing layout directory is refused" -body {
    lassign [run_check [file join $cases taps_small.def] [file join $scratch absent]] code output
    list $code [string match "TAPS ERROR layout directory *absent does not exist*" $output] [string match *PASS* $output]
} -result {2 1 0}

foreach {name message} {
    taps_nodie {TAPS ERROR DEF *taps_nodie.def has no DIEAREA*}
    taps_norow {TAPS ERROR DEF *taps_norow.def has no ROW*}
    taps_nocomponents {TAPS ERROR DEF *taps_nocomponents.def has no COMPONENTS section*}
    taps_badline {TAPS ERROR DEF *taps_badline.def: cannot parse the location of component r0_1*}
    taps_unplaced {TAPS ERROR DEF *taps_unplaced.def: component r0_1 has no PLACED or FIXED location*}
    taps_nomag {TAPS ERROR master afra_ghost_2 of component r0_1 has no layout*}
    taps_rotated {TAPS ERROR component r0_1 has orientation E, only N, S, FN, FS are supported*}
} {
    test refused-$name "[file tail $name].def is refused" -body {
        lassign [run_check [file join $cases $name.def]] code output
        list $code [string match $message $output] [string match *PASS* $output]
    } -result {2 1 0}
}

test missing-layer "a layout without its nwell is refused" -body {
    set magdir [makeDirectory mag_no_nwell]
    foreach master {afra_tap afra_fill_2} {
        file copy -force [file join $mags $master.mag] $magdir
    }
    set path [file join $magdir afra_fill_2.mag]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub {<< nwell >>\nrect[^\n]*\n} $text {} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [run_check [file join $cases taps_small.def] $magdir] code output
    list $code [string match "TAPS ERROR layout *afra_fill_2.mag has no << nwell >> rects*" $output] [string match *PASS* $output]
} -result {2 1 0}

test bad-limit "a limit that is not a number is refused" -body {
    lassign [run_check [file join $cases taps_small.def] $mags twenty] code output
    list $code [string match *PASS* $output]
} -result {2 0}

close $afra_taps::channel
cleanupTests
