# Characteriser and Liberty writer tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char characterise.tcl]
source [file join $root char liberty.tcl]
set cases [file join $root tests cases]

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_char]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

set afra_char::corner [afra_setup::corner tt]

proc spit {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Scratch project with the characteriser and, if asked, a cell's netlist,
# by default tests/cases/char_inv.spice as afra_inv_1
proc char_project {with_netlist {cell afra_inv_1} {netlist ""}} {
    global root cases
    if {$netlist eq ""} {
        set netlist [file join $cases char_inv.spice]
    }
    set dir [makeDirectory project.[incr ::projects]]
    file copy [file join $root char] $dir
    file mkdir [file join $dir signoff] [file join $dir build lef]
    file copy [file join $root signoff afra.limits.toml] [file join $dir signoff]
    file copy [file join $root lef $cell.lef] [file join $dir build lef]
    if {$with_netlist} {
        file mkdir [file join $dir build extracted]
        file copy $netlist [file join $dir build extracted $cell.spice]
    }
    return $dir
}
set projects 0

# Stand-in ngspice that prints what a test asks for
proc fake_ngspice {dir mode} {
    set bin [file join $dir bin]
    spit [file join $bin ngspice] [string map [list @MODE@ $mode] {#!/bin/sh
case "@MODE@" in
    garbled) echo "afra value s1_power 1.2.3e-11" ;;
    silent) echo "no values here" ;;
    error) echo "fatal error in ngspice"; exit 1 ;;
esac
}]
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

proc characterise_in {dir {bin ""}} {
    set saved $::env(PATH)
    if {$bin ne ""} {
        set ::env(PATH) "$bin:$saved"
    }
    set code [catch {exec tclsh [file join $dir char characterise.tcl] [file join $dir out] tt -cells afra_inv_1 2>@1} output]
    set ::env(PATH) $saved
    puts "  characterised in [file tail $dir]: exit [expr {$code ? 1 : 0}]"
    return [list $code $output [file exists [file join $dir out tt afra_inv_1.dict]]]
}

# Values of a one-point run of two side states
proc pick_values {first_delay first_slew second_delay second_slew} {
    return [dict create \
        rise_1_setup_level 0.0 rise_1_delay $first_delay rise_1_slew $first_slew \
        rise_2_setup_level 0.0 rise_2_delay $second_delay rise_2_slew $second_slew \
        fall_1_setup_level 1.2 fall_1_delay 100e-12 fall_1_slew 50e-12]
}
set pick_candidates {
    {rise rise_1 {B 1 C 0} 0}
    {rise rise_2 {B 0 C 1} 0}
    {fall fall_1 {B 0 C 0} 1}
}

proc rise_sides {edges} {
    set sides {}
    foreach edge $edges {
        if {[dict get $edge input_edge] eq "rise"} {
            lappend sides [list [dict get $edge side] [dict get $edge purposes]]
        }
    }
    return $sides
}

# Inputs that fail
test char-missing-netlist "a cell without its extracted netlist stops with a clear error" -body {
    set dir [char_project 0]
    lassign [characterise_in $dir] code output written
    list $code [string match "*no extracted netlist*run signoff extract first*" $output] $written
} -result {1 1 0}

test char-no-kit "a PDK_ROOT without the kit stops the run with a clear error" -body {
    set dir [char_project 1]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $dir nokit]
    set code [catch {exec tclsh [file join $dir char characterise.tcl] [file join $dir out] tt -cells afra_inv_1 2>@1} output]
    set ::env(PDK_ROOT) $saved
    puts "  characterised with PDK_ROOT at nokit: exit $code"
    list $code [string match "*set PDK_ROOT to the folder that holds the ihp-sg13g2 kit*" $output] \
        [file exists [file join $dir out tt afra_inv_1.dict]]
} -result {1 1 0}

test char-garbled-output "a garbled ngspice value stops the run and writes no results" -body {
    set dir [char_project 1]
    lassign [characterise_in $dir [fake_ngspice $dir garbled]] code output written
    list $code [string match "*no number for s1_power*" $output] $written
} -result {1 1 0}

test char-silent-output "an ngspice run that prints no values stops the run" -body {
    set dir [char_project 1]
    lassign [characterise_in $dir [fake_ngspice $dir silent]] code output written
    list $code [string match "*ngspice gave no value for*" $output] $written
} -result {1 1 0}

test char-ngspice-error "an ngspice run that exits with an error stops the run" -body {
    set dir [char_project 1]
    lassign [characterise_in $dir [fake_ngspice $dir error]] code output written
    list $code [string match "*ngspice stopped with an error*" $output] $written
} -result {1 1 0}

test char-measure-out-of-range "a measure that ngspice could not take, past the step's end, is refused" -body {
    set log [makeFile "afra value p0_rise_d_delay 1.5e-11\nafra value p0_rise_d_slew \n" out_of_range.log]
    list [catch {afra_deck::read_values $log {p0_rise_d_delay p0_rise_d_slew}} message] \
        [string match "*no number for p0_rise_d_slew*" $message]
} -result {1 1}

# Side-state picker
test pick-second-slower "the side state with the longer delay is swept, second of two" -body {
    rise_sides [afra_char::pick_edges $pick_candidates [pick_values 100e-12 50e-12 120e-12 50e-12]]
} -result {{{B 0 C 1} {delay slew energy}}}

test pick-first-slower "the side state with the longer delay is swept, first of two" -body {
    rise_sides [afra_char::pick_edges $pick_candidates [pick_values 120e-12 50e-12 100e-12 50e-12]]
} -result {{{B 1 C 0} {delay slew energy}}}

test pick-slew-apart "a slew 1.2% longer in the other side state is swept there too" -body {
    rise_sides [afra_char::pick_edges $pick_candidates [pick_values 120e-12 50e-12 100e-12 50.6e-12]]
} -result {{{B 1 C 0} {delay energy}} {{B 0 C 1} slew}}

test pick-slew-close "a slew 0.8% longer in the other side state is not swept apart" -body {
    rise_sides [afra_char::pick_edges $pick_candidates [pick_values 120e-12 50e-12 100e-12 50.4e-12]]
} -result {{{B 1 C 0} {delay slew energy}}}

test pick-setup-wrong "a side state where Z is not at its rail before the edge is refused" -body {
    set values [pick_values 120e-12 50e-12 100e-12 50e-12]
    dict set values rise_2_setup_level 0.121
    list [catch {afra_char::pick_edges $pick_candidates $values} message] \
        [string match "*rise_2: Z is at 0.121 V before its edge*" $message]
} -result {1 1}

test pick-setup-inside "Z 0.119 V off its rail before the edge is taken" -body {
    set values [pick_values 120e-12 50e-12 100e-12 50e-12]
    dict set values rise_2_setup_level 0.119
    llength [afra_char::pick_edges $pick_candidates $values]
} -result 2

# Settling at the end of an edge's step
test end-inside "Z 1.9% short of VDD at the end of its step is taken" -body {
    afra_char::check_end [dict create e_end [expr {1.2 * 0.981}]] e 0
} -result [expr {1.2 * 0.981}]

test end-past "Z 2.1% short of VDD at the end of its step is refused" -body {
    list [catch {afra_char::check_end [dict create e_end [expr {1.2 * 0.979}]] e 0} message] \
        [string match "*not within 2% of its rail*" $message]
} -result {1 1}

test end-past-falling "Z 2.1% above VSS at the end of a falling step is refused" -body {
    catch {afra_char::check_end [dict create e_end [expr {1.2 * 0.021}]] e 1}
} -result 1

# Set-up steps and their check with steps twice as long
proc step_times {case} {
    set times {}
    foreach step [dict get $case steps] {
        lappend times [lindex [dict get $step A] 0]
    }
    return $times
}

proc inverter_case {scale} {
    afra_char::edge_case afra_inv_1 A 0.0186 0.001 [list \
        [dict create name r side {} from 1 input_edge rise] \
        [dict create name f side {} from 0 input_edge fall]] $scale
}

test setup-before-edge "a measured edge comes 7.525 ns after its set-up step at 1 fF, and 15.05 ns with steps twice as long" -body {
    set times [step_times [inverter_case 1]]
    set doubled [step_times [inverter_case 2]]
    list [format %.4g [expr {([lindex $times 2] - [lindex $times 1]) * 1e9}]] \
        [format %.4g [expr {([lindex $doubled 2] - [lindex $doubled 1]) * 1e9}]]
} -result {7.525 15.05}

test setup-after-edge "an edge that needs no set-up step still waits a set-up step's length after the last measured step" -body {
    set times [step_times [inverter_case 1]]
    set gap [expr {[lindex $times 3] - [lindex $times 2]}]
    format %.4g [expr {($gap - [afra_char::edge_width 0.0186 0.001]) * 1e9}]
} -result 7.525

proc settled_values {delay long_delay {slew 70e-12} {long_slew 70e-12}} {
    dict create e_delay $delay c_delay $long_delay e_slew $slew c_slew $long_slew
}

test settled-inside "a delay 1.9% shorter after set-up steps twice as long is taken" -body {
    afra_char::check_settled [settled_values 166.0e-12 162.9e-12] e c
} -result {}

test settled-past-longer "a delay 2.1% longer after set-up steps twice as long is refused" -body {
    list [catch {afra_char::check_settled [settled_values 166.0e-12 169.55e-12] e c} message] \
        [string match "*e: the delay is 166.00 ps after set-up steps and 169.55 ps after steps twice as long*" $message]
} -result {1 1}

test settled-past-shorter "a delay 2.1% shorter after set-up steps twice as long is refused" -body {
    catch {afra_char::check_settled [settled_values 166.0e-12 162.6e-12] e c}
} -result 1

test settled-floor-inside "a delay 0.9 ps apart, 2.2% of it, is taken" -body {
    afra_char::check_settled [settled_values 40.0e-12 40.9e-12] e c
} -result {}

test settled-floor-past "a delay 1.1 ps apart, 2.7% of it, is refused" -body {
    catch {afra_char::check_settled [settled_values 40.0e-12 41.1e-12] e c}
} -result 1

test settled-slew-past "a slew 2.1% apart is refused where the delays agree" -body {
    list [catch {afra_char::check_settled [settled_values 166e-12 166e-12 70e-12 71.5e-12] e c} message] \
        [string match "*e: the slew is*" $message]
} -result {1 1}

test settled-missing "an edge with no value from the run with longer set-up steps is refused" -body {
    catch {afra_char::check_settled [dict create e_delay 166e-12 e_slew 70e-12] e c}
} -result 1

# The characteriser on a copy with the set-up hold cut to 0.5 ns
# (tests/faults/char_setup_short.patch), on afra_th34w2ss_1 at tt
test settled-short-setup "set-up steps of 0.5 ns stop the characterisation of afra_th34w2ss_1 at its D rise, and no results are written" -body {
    set netlist [file join $root build extracted afra_th34w2ss_1.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist; make test builds it first"
    }
    set dir [char_project 1 afra_th34w2ss_1 $netlist]
    exec patch -s -p1 -d $dir -i [file join $root tests faults char_setup_short.patch]
    set code [catch {exec tclsh [file join $dir char characterise.tcl] [file join $dir out] tt \
        -cells afra_th34w2ss_1 2>@1} output]
    regexp {afra_th34w2ss_1.D.table: p0_rise_d: [^\n]*} $output refusal
    puts "  [expr {[info exists refusal] ? $refusal : {no refusal at D}}]"
    list $code [info exists refusal] [string match "*has not settled before its edge*" $output] \
        [file exists [file join $dir out tt afra_th34w2ss_1.dict]]
} -result {1 1 1 0}

# Recovery and removal search
proc mock_search {low high side limit} {
    set search [afra_search::start $low $high $side]
    set rounds 0
    while {![afra_search::done $search 1e-12]} {
        set outcomes {}
        foreach offset [afra_search::trials $search] {
            lappend outcomes [expr {$side eq "below" ? $offset <= $limit : $offset >= $limit}]
        }
        set search [afra_search::update $search $outcomes]
        if {[incr rounds] > 40} {
            error "the search did not close"
        }
    }
    return [afra_search::limit $search]
}

test search-recovery-inside "a recovery limit inside the range is found on its working side" -body {
    set found [mock_search -4e-9 4e-9 below 383.8e-12]
    list [expr {$found <= 383.8e-12}] [expr {$found > 382.8e-12}]
} -result {1 1}

test search-removal-inside "a removal limit inside the range is found on its working side" -body {
    set found [mock_search -4e-9 4e-9 above -219.7e-12]
    list [expr {$found >= -219.7e-12}] [expr {$found < -218.7e-12}]
} -result {1 1}

set range $afra_char::search_range

test search-limit-near-end "a limit 1 ps inside the characteriser's range is found" -body {
    set found [mock_search -$range $range below [expr {$range - 1e-12}]]
    expr {$found <= $range - 1e-12 && $found > $range - 2e-12}
} -result 1

test search-limit-outside "a cell that works 1 ps past the characteriser's range has no limit there, and the search says so" -body {
    list [catch {mock_search -$range $range below [expr {$range + 1e-12}]} message] \
        [string match "*no limit inside the search range*" $message]
} -result {1 1}

test search-never-works "a cell that never works inside the range has no limit, and the search says so" -body {
    catch {mock_search -$range $range above [expr {$range + 1e-12}]}
} -result 1

# Judging one race
proc race_values {cross low end high} {
    return [dict create r_cross $cross r_low $low r_end $end r_high $high]
}

test race-pushout-inside "a release pushed out by 0.4% works" -body {
    afra_char::race_works recovery [race_values [expr {1e-9 + 200e-12 * 1.004}] 1.2 1.2 1.2] r 1e-9 200e-12 1.2
} -result 1

test race-pushout-past "a release pushed out by 0.6% fails" -body {
    afra_char::race_works recovery [race_values [expr {1e-9 + 200e-12 * 1.006}] 1.2 1.2 1.2] r 1e-9 200e-12 1.2
} -result 0

test race-dip "a release that dips below 90% of VDD after settling fails" -body {
    afra_char::race_works recovery [race_values 1.1e-9 1.07 1.2 1.2] r 1e-9 200e-12 1.2
} -result 0

test race-dip-inside "a release that stays above 90% of VDD after settling works" -body {
    afra_char::race_works recovery [race_values 1.1e-9 1.09 1.2 1.2] r 1e-9 200e-12 1.2
} -result 1

test race-end-short "a release that ends 6% short of VDD fails" -body {
    afra_char::race_works recovery [race_values 1.1e-9 1.128 1.128 1.2] r 1e-9 200e-12 1.2
} -result 0

test race-end-inside "a release that ends 4% short of VDD works" -body {
    afra_char::race_works recovery [race_values 1.1e-9 1.152 1.152 1.2] r 1e-9 200e-12 1.2
} -result 1

test race-glitch-inside "a removal whose glitch peaks at 4.9% of VDD works" -body {
    afra_char::race_works removal [race_values -1 0 0 [expr {1.2 * 0.049}]] r 1e-9 200e-12 1.2
} -result 1

test race-glitch-past "a removal whose glitch peaks at 5.1% of VDD fails" -body {
    afra_char::race_works removal [race_values -1 0 0 [expr {1.2 * 0.051}]] r 1e-9 200e-12 1.2
} -result 0

# Leakage states
proc leakage_of {level power} {
    set afra_char::state(afra_inv_1) {}
    afra_char::leakage_done afra_inv_1 {{A 0 Z 1}} [dict create s1_level $level s1_power $power]
    return [dict get $afra_char::state(afra_inv_1) leakage]
}

test leakage-level-inside "a state resting 9% below its rail is taken, in pW" -body {
    leakage_of [expr {1.2 * 0.91}] 36e-12
} -result {{state {A 0 Z 1} value 36.0}}

test leakage-level-past "a state resting 11% below its rail is refused" -body {
    list [catch {leakage_of [expr {1.2 * 0.89}] 36e-12} message] \
        [string match "*state !A&Z rests at Z = *" $message]
} -result {1 1}

test leakage-no-power "a state drawing no power is refused" -body {
    list [catch {leakage_of 1.2 0} message] [string match "*draws no power*" $message]
} -result {1 1}

# Liberty writer
proc results_for {cell} {
    set table {{0.01 0.02 0.03 0.04 0.05} {0.02 0.03 0.04 0.05 0.06} {0.03 0.04 0.05 0.06 0.07} {0.04 0.05 0.06 0.07 0.08} {0.05 0.06 0.07 0.08 0.09}}
    set results [dict create area 10.0 arcs {} leakage {} capacitance {} constraints {}]
    if {[afra_model::get $cell kind] eq "physical"} {
        return $results
    }
    foreach pin [afra_model::pins $cell] {
        dict set results capacitance $pin {rise 0.002 fall 0.004}
        foreach edge {rise fall} {
            set sense [expr {[afra_model::get $cell kind] eq "inverter" ? "negative_unate" : "positive_unate"}]
            dict lappend results arcs [dict create related $pin type combinational sense $sense \
                output_edge $edge delay $table slew $table energy $table]
        }
    }
    set value 10
    foreach state [afra_model::states $cell] {
        dict lappend results leakage [dict create state $state value [incr value 10]]
    }
    return $results
}

proc results_dir {{change {}}} {
    set dir [makeDirectory results.[incr ::projects]]
    foreach cell [afra_model::names] {
        set results [results_for $cell]
        if {[dict exists $change $cell]} {
            set results [{*}[dict get $change $cell] $results]
        }
        spit [file join $dir $cell.dict] $results
    }
    return $dir
}

proc write_lib {dir} {
    set path [file join $dir out.lib]
    set code [catch {afra_liberty::write $afra_char::corner $dir $path} message]
    puts "  wrote a library from [file tail $dir]: exit $code"
    return [list $code $message [file exists $path] [file exists $path.tmp]]
}

test liberty-written "results of every cell give a library with the merged statetable" -body {
    set dir [results_dir]
    lassign [write_lib $dir] code message exists
    set in [open [file join $dir out.lib] r]
    set text [read $in]
    close $in
    list $code $exists [regexp {statetable \("A B C", "IQ"\)} $text] \
        [string match {*- H H : - : H*} $text] [regexp {cell_leakage_power : 65;} $text]
} -result {0 1 1 1 1}

test liberty-missing-results "a cell without results stops the writer and leaves no file" -body {
    set dir [results_dir]
    file delete [file join $dir afra_th23s_1.dict]
    lassign [write_lib $dir] code message exists partial
    list $code [string match "*no characterisation results for afra_th23s_1*" $message] $exists $partial
} -result {1 1 0 0}

proc short_row {results} {
    set arcs [dict get $results arcs]
    set arc [lindex $arcs 0]
    dict set arc delay [lreplace [dict get $arc delay] 2 2 {0.1 0.2 0.3 0.4}]
    dict set results arcs [lreplace $arcs 0 0 $arc]
    return $results
}

test liberty-short-row "a table row one value short stops the writer" -body {
    set dir [results_dir [dict create afra_th34w2s_1 short_row]]
    lassign [write_lib $dir] code message exists partial
    list $code [string match "*afra_th34w2s_1: table cell_rise has a row of 4 values for 5 index points*" $message] $exists $partial
} -result {1 1 0 0}

proc garbled_leakage {results} {
    dict set results leakage [list [dict create state {A 0 Z 1} value 4O]]
    return $results
}

test liberty-garbled-number "a value that is not a number stops the writer" -body {
    set dir [results_dir [dict create afra_inv_1 garbled_leakage]]
    lassign [write_lib $dir] code message exists
    list $code [string match "*not a number in the results: '4O'*" $message] $exists
} -result {1 1 0}

test liberty-garbled-file "a results file that is not a dictionary stops the writer" -body {
    set dir [results_dir]
    spit [file join $dir afra_tap.dict] "area \{10.0"
    lassign [write_lib $dir] code message exists
    list $code [string match "*afra_tap.dict is not a results dictionary*" $message] $exists
} -result {1 1 0}

# Committed library against a separate deck
proc table_entry {text cell related group} {
    set start [string first "cell ($cell)" $text]
    set at [string first "related_pin : \"$related\";" $text $start]
    set at [string first "$group (" $text $at]
    regexp -start $at {values \( \\\s*"([^,"]+)} $text -> first
    return $first
}

test reference-inverter "afra_inv_1 at tt lies within 5% of the separate deck's 19.9 ps rise, 17.7 ps fall and 36 pW with A low" -body {
    set in [open [file join $root lib afra_tt_1p20V_25C.lib] r]
    set text [read $in]
    close $in
    set rise [expr {[table_entry $text afra_inv_1 A cell_rise] * 1e3}]
    set fall [expr {[table_entry $text afra_inv_1 A cell_fall] * 1e3}]
    regexp {value : ([\d.]+);\s*when : "!A&Z";} [string range $text [string first "cell (afra_inv_1)" $text] end] -> leakage
    puts "  afra_inv_1 at 18.6 ps and 1 fF: rise $rise ps, fall $fall ps; leakage with A low $leakage pW"
    list [expr {abs($rise / 19.9 - 1) < 0.05}] [expr {abs($fall / 17.7 - 1) < 0.05}] \
        [expr {abs($leakage / 36.0 - 1) < 0.05}]
} -result {1 1 1}

# D rise of afra_th34w2ss_1 from a settled side state, in a deck of its
# own: A low, B and C high held 5 ns, then D on a straight ramp of 18.6 ps
# from 20 to 80% into 1 fF, at tt on the extracted netlist
proc settled_rise {dir} {
    global root
    set netlist [file join $root build extracted afra_th34w2ss_1.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist"
    }
    file mkdir $dir
    afra_deck::spiceinit $dir
    set chan [open [file join $dir deck.sp] w]
    puts $chan [join [list "* afra_th34w2ss_1 D rise from a settled side state" \
        ".lib cornerMOSlv.lib mos_tt" ".include $netlist" ".temp 25" \
        "vdd vdd 0 1.2" "vss vss 0 0" "va a 0 0" \
        "vb b 0 pwl(0 0 1n 0 1.01n 1.2)" "vc c 0 pwl(0 0 1n 0 1.01n 1.2)" \
        "vd d 0 pwl(0 0 6n 0 6.031n 1.2)" \
        "xcell a b c d z vdd vss afra_th34w2ss_1" "cz z 0 1f" \
        ".control" "tran 1p 8n 0 10p" \
        "meas tran delay trig v(d) val=0.6 rise=1 targ v(z) val=0.6 rise=1" \
        "echo \"afra value delay \$&delay\"" "quit" ".endc" ".end"] \n]
    close $chan
    set saved [pwd]
    cd $dir
    set code [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} output]
    cd $saved
    if {$code} {
        error "ngspice stopped: $output"
    }
    return [dict get [afra_deck::parse_values $output delay] delay]
}

test reference-settled-rise "afra_th34w2ss_1's D rise at tt, 18.6 ps and 1 fF lies within 5% or 2 ps of a run from a side state held 5 ns" -body {
    set in [open [file join $root lib afra_tt_1p20V_25C.lib] r]
    set text [read $in]
    close $in
    set liberty [expr {[table_entry $text afra_th34w2ss_1 D cell_rise] * 1e3}]
    set settled [expr {[settled_rise [makeDirectory settled]] * 1e12}]
    puts [format "  afra_th34w2ss_1 D rise at 18.6 ps and 1 fF: Liberty %.1f ps, settled run %.1f ps" $liberty $settled]
    expr {abs($liberty / $settled - 1) <= 0.05 || abs($liberty - $settled) <= 2}
} -result 1

cleanupTests
file delete -force $scratch
