# Adder proof and netlist generator tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root proof prove.tcl]

# Keep scratch files out of the work tree
configure {*}$argv
close [file tempfile scratch afra_proof]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch
set mapping_path [file join $root proof full_adder.map]
set cases [file join $root tests cases]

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

# Run a script of the project, returning its exit code and output
proc run {script args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root {*}$script] {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            error "[lindex $script end] did not exit: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
        return [list $status $output]
    }
    return [list 0 $output]
}

# Copy of a project file with a fault patch applied
proc patched {relative patch} {
    global root
    set dir [makeDirectory copy.[incr ::copies]]
    file mkdir [file join $dir [file dirname $relative]]
    file copy -force [file join $root $relative] [file join $dir $relative]
    exec patch -s -p1 -d $dir -i [file join $root tests faults $patch]
    return [file join $dir $relative]
}
set copies 0

# Variant of a file with one substitution
proc variant {source from to {name ""}} {
    set text [slurp $source]
    if {[string first $from $text] < 0} {
        error "'$from' is not in $source"
    }
    if {$name eq ""} {
        set name [file tail $source]
    }
    set dir [makeDirectory variant.[incr ::copies]]
    set path [file join $dir $name]
    spit $path [string map [list $from $to] $text]
    return $path
}

# the proven mapping
test proof-passes "the mapping passes every walk and all 512 wavefronts" -body {
    lassign [run {proof prove.tcl} $mapping_path] status output
    puts $output
    list $status [regexp {1352 walks} $output] [regexp {13312 firings judged, 4096 gates held back} $output] \
        [regexp {(?n)^PROOF PASS} $output]
} -result {0 1 1 1}

# broken mappings
foreach {patch expected} {
    mapping_weight_swapped.patch {S asserts the wrong rail}
    mapping_carry_swapped.patch {S asserts the wrong rail}
    mapping_carry_outputs_swapped.patch {CO asserts the wrong rail}
    mapping_gate_missing.patch {no state completes the DATA wavefront}
} {
    test broken-[file rootname $patch] "a mapping from $patch fails the proof" -body {
        lassign [run {proof prove.tcl} [patched proof/full_adder.map $patch]] status output
        list $status [string match "*$expected*" $output] [regexp {(?n)^PROOF FAIL} $output]
    } -result {1 1 1}
}

# unreadable mappings
test mapping-missing "a missing mapping file is refused" -body {
    run {proof prove.tcl} [file join [temporaryDirectory] no_such.map]
} -match glob -result {2 {proof: no mapping file *no_such.map}}

test mapping-garbled "a garbled mapping file is refused with its line" -body {
    run {proof prove.tcl} [file join $cases mapping_garbled.map]
} -match glob -result {2 {proof: *mapping_garbled.map line 3: *}}

test mapping-empty "a mapping file without rails is refused" -body {
    run {proof prove.tcl} [variant $mapping_path "rail " "# rail "]
} -match glob -result {2 {proof: *maps no rail}}

foreach {name from to message} {
    count {rail CO1 TH23 X1 Y1 CI1} {rail CO1 TH23 X1 Y1} {gate TH23 takes 3 inputs, rail CO1 gives 2}
    undefined {rail CO0 TH23} {rail CO0 TH33} {rail CO0 uses gate 'TH33', which the file does not define}
    weight {gate TH23 2 1 1 1} {gate TH23 2 1 x 1} {'x' is not a whole number above 0 in gate TH23}
    threshold {gate TH23 2 1 1 1} {gate TH23 4 1 1 1} {gate TH23 has threshold 4 above its weights' sum}
    input {rail S0 TH34w2 CO1 X0} {rail S0 TH34w2 CO1 Z0} {input 'Z0' of rail S0 is neither an adder input nor a carry rail}
    twice {rail S0 TH34w2 CO1 X0 Y0 CI0} "rail S0 TH34w2 CO1 X0 Y0 CI0\nrail S0 TH34w2 CO1 X0 Y0 CI0" {rail S0 is mapped twice}
    self {rail CO1 TH23 X1 Y1 CI1} {rail CO1 TH23 X1 Y1 CO1} {rail CO1 takes itself as an input}
    repeated {rail CO1 TH23 X1 Y1 CI1} {rail CO1 TH23 X1 X1 CI1} {rail CO1 takes one input twice}
    rail {rail S0 TH34w2} {rail S2 TH34w2} {rail 'S2' is not one of CO0, CO1, S0, S1}
    gate_twice {gate TH23 2 1 1 1} "gate TH23 2 1 1 1\ngate TH23 2 1 1 1" {gate TH23 is defined twice}
} {
    test mapping-$name "a mapping with a fault of kind $name is refused" -body {
        run {proof prove.tcl} [variant $mapping_path $from $to]
    } -match glob -result [list 2 "proof: * $message"]
}

# gates with hysteresis
proc load_gate {threshold weights {reset ""}} {
    afra_network::load [dict create g [dict create kind threshold threshold $threshold \
        weights $weights inputs {a b c d} output z reset $reset]]
}

test gate-threshold "a TH34w2 rises at a weighted count of 3 and not at 2" -body {
    load_gate 3 {2 1 1 1}
    set result {}
    foreach levels {{1 0 0 0} {0 1 1 0} {1 1 0 0} {0 1 1 1}} {
        foreach net {a b c d} level $levels {
            afra_network::set_level $net $level
        }
        afra_network::set_level z 0
        lappend result [afra_network::excited g]
    }
    set result
} -result {{} {} 1 1}

test gate-hysteresis "a set gate holds while any input is high and falls when none is" -body {
    load_gate 3 {2 1 1 1}
    afra_network::set_level z 1
    set result {}
    foreach levels {{0 0 0 1} {1 0 0 0} {0 0 0 0}} {
        foreach net {a b c d} level $levels {
            afra_network::set_level $net $level
        }
        lappend result [afra_network::excited g]
    }
    set result
} -result {{} {} 0}

test gate-reset "reset clears a set gate and keeps a clear one low under a full set" -body {
    load_gate 2 {1 1 1 1} r
    foreach net {a b c d} {
        afra_network::set_level $net 1
    }
    afra_network::set_level r 1
    afra_network::set_level z 1
    set high [afra_network::excited g]
    afra_network::set_level z 0
    list $high [afra_network::excited g]
} -result {0 {}}

test fire-limit "a ring of three inverters fails at the firing limit" -body {
    set ring [dict create]
    foreach {name from to} {i1 n1 n2 i2 n2 n3 i3 n3 n1} {
        dict set ring $name [dict create kind inverter inputs $from output $to reset ""]
    }
    afra_network::load $ring
    afra_network::seed 1
    afra_network::fire all "" {} 50
} -returnCodes error -result {the network still fires after 50 firings}

test levels-limit "the same ring fails at the level limit" -body {
    afra_network::levels 20
} -returnCodes error -result {the network still moves after 20 levels}

# judgement of a full adder state
proc full_adder_state {levels} {
    global mapping_path
    afra_proof::clear
    afra_network::load [afra_proof::full_adder_network [afra_mapping::read $mapping_path]]
    dict for {net level} $levels {
        afra_network::set_level $net $level
    }
}

proc judged {target phase gate net level} {
    set afra_proof::phase $phase
    afra_proof::judge_full_adder $target $gate $net $level
    lsort [dict keys $afra_proof::failures]
}

test judge-exclusion "both CO rails high fails, one correct rail does not" -body {
    full_adder_state {X1 1 Y1 1 CI1 1 CO1 1}
    set good [judged {1 1 1} data CO1 CO1 1]
    full_adder_state {X1 1 Y1 1 CI1 1 CO1 1 CO0 1}
    list $good [judged {1 1 1} data CO0 CO0 1]
} -result {{} {{CO asserts the wrong rail} {both rails of CO are asserted}}}

test judge-truth "a sum rail against the truth table fails" -body {
    full_adder_state {X1 1 Y0 1 CI0 1 S0 1}
    judged {1 0 0} data S0 S0 1
} -result {{S asserts the wrong rail}}

test judge-complete-data "outputs complete with one input NULL fail, with every input DATA they do not" -body {
    full_adder_state {X1 1 Y1 1 CO1 1 S0 1}
    set early [judged {1 1 0} data S0 S0 1]
    full_adder_state {X1 1 Y1 1 CI0 1 CO1 1 S0 1}
    list $early [judged {1 1 0} data S0 S0 1]
} -result {{{both outputs are DATA before every input is DATA}} {}}

test judge-complete-null "outputs NULL with one input DATA fail, with every input NULL they do not" -body {
    full_adder_state {CI1 1}
    set early [judged {0 0 1} null S1 S1 0]
    full_adder_state {}
    list $early [judged {0 0 1} null S1 S1 0]
} -result {{{both outputs are NULL before every input is NULL}} {}}

test judge-monotonic "a fall during DATA and a rise during NULL both fail" -body {
    full_adder_state {X1 1 Y1 1}
    set fall [judged {1 1 0} data CO0 CO0 0]
    full_adder_state {X1 1 Y1 1 CO1 1}
    list $fall [judged {1 1 0} null CO1 CO1 1]
} -result {{{rail CO0 falls while the inputs go to DATA}} {{rail CO1 rises while the inputs go to NULL}}}

test partitions "three inputs arrive in 13 orders of sets" -body {
    list [llength [afra_proof::partitions {X Y CI}]] [afra_proof::partitions {a b}]
} -result {13 {{a b} {b a} {{a b}}}}

# The NULL wavefront falls through a carry rail only where the carry-in
# rail of the same value was asserted. Depth 5 needs every carry equal
# to the carry-in and a sum rail of bit 3 fed by the carry rail: bit 0
# has 4 of its 8 sets with carry out c, bits 1 and 2 have 3 of 4, and
# bit 3 has 2 of 4, so 2 x 4 x 3 x 3 x 2 = 144 wavefronts.
test adder-depth "the deepest NULL wavefront counts 5 levels in 144 of 512 sets, as counted on paper" -body {
    afra_proof::clear
    set figures [afra_proof::adder [afra_proof::adder_network [afra_mapping::read $mapping_path]] 0]
    list [dict get $figures depth] [dict get $figures deepest] [afra_proof::failure_count]
} -result {5 144 0}

test adder-orphan "a gate whose output nothing reads fails observability" -body {
    afra_proof::clear
    set network [afra_proof::adder_network [afra_mapping::read $mapping_path]]
    dict set network spare [dict create kind threshold threshold 1 weights {1 1} \
        inputs {X0[0] X1[0]} output spare reset ""]
    afra_proof::adder $network
    lsort -unique [lmap key [dict keys $afra_proof::failures] {regsub {spare.*} $key spare}]
} -result {{the outputs complete with spare} {the outputs return to NULL with spare}}

test early-release "RST released one level early leaves a register free to set" -body {
    afra_proof::early_release [afra_proof::adder_network [afra_mapping::read $mapping_path]]
} -result {5 {{S0[3]}}}

# generated netlists
set built [file join $root build blocks]

test generator-proven "the committed netlists pass the proof's comparison" -body {
    lassign [run {proof prove.tcl} $mapping_path [file join $root blocks adder4_static.v] \
        [file join $root blocks adder4_static.spice]] status output
    list $status [regexp {adder4_static.v: no failure} $output] [regexp {adder4_static.spice: no failure} $output]
} -result {0 1 1}

test netlist-weight-swapped "a SPICE netlist with the weight on the wrong input of S1\[2\] fails" -body {
    afra_proof::clear
    set path [patched blocks/adder4_static.spice netlist_weight_swapped.patch]
    set mapping [afra_mapping::read $mapping_path]
    afra_proof::compare [afra_netlist::read $path adder4_static $root] [afra_proof::adder_network $mapping] $mapping
    lmap key [dict keys $afra_proof::failures] {lindex $key 1}
} -result {{S1[2]}}

test netlist-registers-crossed "a Verilog netlist with crossed sum registers fails both rails and the run" -body {
    lassign [run {proof prove.tcl} $mapping_path [patched blocks/adder4_static.v netlist_registers_crossed.patch]] status output
    list $status [regexp {rail S0\[1\] is } $output] [regexp {rail S1\[1\] is } $output] [regexp {asserts against the truth table} $output]
} -result {1 1 1 1}

test netlist-dangling "an instance that reaches no output fails" -body {
    afra_proof::clear
    set path [variant [file join $root blocks adder4_static.spice] ".ends adder4_static" \
        "xspare X0\[0\] X1\[0\] Y0\[0\] spare VDD VSS afra_th23s_1\n.ends adder4_static" adder4_static.spice]
    set mapping [afra_mapping::read $mapping_path]
    afra_proof::compare [afra_netlist::read $path adder4_static $root] [afra_proof::adder_network $mapping] $mapping
    dict keys $afra_proof::failures
} -result {{instance xspare (afra_th23s_1) drives spare, which reaches no output}}

test netlist-unread "an instance with a net missing is refused" -body {
    afra_netlist::read [file join $cases netlist_garbled.spice] adder4_static $root
} -returnCodes error -match glob -result {*netlist_garbled.spice line 5: instance xfa0_co1 gives 5 nets for the 6 ports of afra_th23s_1}

test netlist-missing "a missing netlist is refused by the proof" -body {
    run {proof prove.tcl} $mapping_path [file join [temporaryDirectory] adder4_static.v]
} -match glob -result {2 {proof: no netlist *adder4_static.v}}

test netlist-port "a netlist without KI fails the port comparison" -body {
    afra_proof::clear
    set path [variant [file join $root blocks adder4_static.spice] " CI1 KI RST " " CI1 RST " adder4_static.spice]
    set mapping [afra_mapping::read $mapping_path]
    afra_proof::compare [afra_netlist::read $path adder4_static $root] [afra_proof::adder_network $mapping] $mapping
    lsort [dict keys $afra_proof::failures]
} -result {{the netlist has no port KI}}

test netlist-verilog-unread "a Verilog statement that is not an instance is refused" -body {
    afra_netlist::read [variant [file join $root blocks adder4_static.v] "  wire ki_b;" "  assign ki_b = KI;" adder4_static.v] adder4_static $root
} -returnCodes error -match glob -result {*cannot read 'assign ki_b = KI'}

# generator refusals
test generator-style "an unknown style is refused" -body {
    run {blocks adder4.tcl} dense [makeDirectory generated]
} -result {2 {adder4: no style 'dense'; the styles are static, semistatic, srlatch}}

test generator-undrawn "a style whose cells are not drawn is refused" -body {
    run {blocks adder4.tcl} srlatch [makeDirectory generated]
} -result {1 {adder4: style srlatch needs afra_th23sr_1, which is not drawn yet}}

test generator-rail "a mapping without rail CO0 is refused" -body {
    run {blocks adder4.tcl} static [makeDirectory generated] [patched proof/full_adder.map mapping_gate_missing.patch]
} -match glob -result {1 {adder4: *full_adder.map gives no gate for rail CO0}}

test generator-gate "a mapping gate that the style's cell does not match is refused" -body {
    run {blocks adder4.tcl} static [makeDirectory generated] [variant $mapping_path "gate TH23 2 1 1 1" "gate TH23 3 1 1 1"]
} -result {1 {adder4: afra_th23s_1 has threshold 2 and weights 1 1 1, but gate TH23 has 3 and 1 1 1}}

test generator-writes "the generator writes both netlists of the static style" -body {
    set dir [makeDirectory generated.static]
    lassign [run {blocks adder4.tcl} static $dir] status output
    list $status [lsort [glob -tails -directory $dir *]] \
        [string equal [slurp [file join $dir adder4_static.spice]] [slurp [file join $root blocks adder4_static.spice]]]
} -result {0 {adder4_static.spice adder4_static.v} 1}


# library block
source [file join $root blocks library_block.tcl]

# Write the library block with the committed spares into a scratch folder
proc library_block {} {
    global root
    set dir [makeDirectory library.[incr ::copies]]
    lassign [run {blocks library_block.tcl} $dir] status output
    if {$status} {
        error $output
    }
    puts "  $output"
    return $dir
}

# Scratch project root with one cell folder holding the given files
proc spare_root {cell files} {
    global cases
    set dir [makeDirectory spare.[incr ::copies]]
    file mkdir [file join $dir cells $cell]
    foreach file $files {
        if {[file extension $file] eq ".spice"} {
            file copy [file join $cases spare_undrawn.spice] [file join $dir cells $cell $file]
        } else {
            close [open [file join $dir cells $cell $file] w]
        }
    }
    return $dir
}

test library-holds-adder "the library block holds every instance of the static adder and one spare of each listed cell" -body {
    set dir [library_block]
    set result {}
    foreach extension {v spice} prefix {"" x} {
        set adder [dict get [afra_netlist::read [file join $root blocks adder4_static.$extension] adder4_static $root] gates]
        set library [afra_netlist::read [file join $dir library_block.$extension] library_block $root]
        set gates [dict get $library gates]
        set missing [lmap name [dict keys $adder] {
            expr {[dict exists $gates $name] && [dict get $gates $name] eq [dict get $adder $name] ? [continue] : $name}
        }]
        set extra [lmap name [dict keys $gates] {expr {[dict exists $adder $name] ? [continue] : $name}}]
        set spares [lmap cell $afra_library_block::spares {string cat ${prefix}spare_ $cell}]
        set cells [lmap name $extra {dict get $gates $name cell}]
        set ports [lsearch -all -inline -not -regexp [dict get $library ports] {^(VDD|VSS)$}]
        lappend result [expr {$ports eq [afra_adder::port_bits]}] $missing \
            [expr {$extra eq $spares}] [expr {$cells eq $afra_library_block::spares}]
    }
    set result
} -result {1 {} 1 1 1 {} 1 1}

test library-spare-unread "nothing in the library block reads a spare's output, which is no port" -body {
    set dir [library_block]
    set library [afra_netlist::read [file join $dir library_block.v] library_block $root]
    set gates [dict get $library gates]
    set spice [slurp [file join $dir library_block.spice]]
    set result {}
    foreach cell $afra_library_block::spares {
        set net [dict get $gates spare_$cell output]
        set readers [lmap {name gate} $gates {
            expr {$net in [concat [dict get $gate inputs] [list [dict get $gate reset]]] ? $name : [continue]}
        }]
        set drivers [lmap {name gate} $gates {expr {[dict get $gate output] eq $net ? $name : [continue]}}]
        lappend result [expr {$net in [dict get $library ports]}] $readers $drivers \
            [llength [regexp -all -inline "\\s[string map {[ \\[ ] \\]} $net]\\s" $spice]]
    }
    set expected {}
    foreach cell $afra_library_block::spares {
        lappend expected 0 {} spare_$cell 1
    }
    expr {$result eq $expected ? "ok" : $result}
} -result ok

test library-spare-pins "spares take adder nets in pin order, reset included, and an output net of their own" -body {
    set mapping [afra_mapping::read $mapping_path]
    set instances [afra_library_block::instances $mapping $root {afra_inv_1 afra_th22n_1 afra_th34w2s_1}]
    list [llength $instances] {*}[lrange $instances end-2 end]
} -result {33 {spare_afra_inv_1 afra_inv_1 {A {X0[0]} Z spare_afra_inv_1_z}} {spare_afra_th22n_1 afra_th22n_1 {A {X0[0]} B {Y0[0]} RST CI0 Z spare_afra_th22n_1_z}} {spare_afra_th34w2s_1 afra_th34w2s_1 {A {X0[0]} B {Y0[0]} C CI0 D {X1[0]} Z spare_afra_th34w2s_1_z}}}

test library-spare-unknown "a spare that is no cell of the library is refused" -body {
    afra_library_block::instances [afra_mapping::read $mapping_path] $root {afra_th23s_1 afra_nand2_1}
} -returnCodes error -result {spare afra_nand2_1 is not a cell of the library}

test library-spare-undrawn "a spare with a schematic but no layout is refused as not drawn" -body {
    afra_library_block::spare afra_th44s_1 [spare_root afra_th44s_1 afra_th44s_1.spice]
} -returnCodes error -result {spare afra_th44s_1 is not drawn yet: it has no layout cells/afra_th44s_1/afra_th44s_1.tcl}

test library-spare-no-schematic "a spare with a layout but no schematic is refused as not drawn" -body {
    afra_library_block::spare afra_th44s_1 [spare_root afra_th44s_1 afra_th44s_1.tcl]
} -returnCodes error -result {spare afra_th44s_1 is not drawn yet: it has no schematic cells/afra_th44s_1/afra_th44s_1.spice}

test library-spare-no-model "a drawn spare without a logic model is refused" -body {
    afra_library_block::spare afra_th44s_1 [spare_root afra_th44s_1 {afra_th44s_1.tcl afra_th44s_1.spice}]
} -returnCodes error -result {spare afra_th44s_1 has no logic model in char/model.tcl}

test library-spare-physical "a fill cell is refused as a spare" -body {
    afra_library_block::instances [afra_mapping::read $mapping_path] $root {afra_fill_2}
} -returnCodes error -result {spare afra_fill_2 is a physical cell and has no output}

test library-spare-twice "a spare listed twice is refused" -body {
    afra_library_block::instances [afra_mapping::read $mapping_path] $root {afra_th23s_1 afra_inv_1 afra_th23s_1}
} -returnCodes error -result {spare afra_th23s_1 is listed twice}

test library-script-mapping "the script reports a broken mapping and writes nothing" -body {
    set dir [makeDirectory library.broken]
    lassign [run {blocks library_block.tcl} $dir [patched proof/full_adder.map mapping_gate_missing.patch]] status output
    list $status $output [glob -nocomplain -directory $dir *]
} -match glob -result {1 {library_block: *full_adder.map gives no gate for rail CO0} {}}

cleanupTests
