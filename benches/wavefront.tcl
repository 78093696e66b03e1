#!/usr/bin/env tclsh
# Adder wavefront bench

set wavefront_dir [file dirname [file normalize [info script]]]
source [file join $wavefront_dir reset.tcl]
source [file join $wavefront_dir supply.tcl]
source [file join $wavefront_dir .. proof network.tcl]

namespace eval afra_wavefront {
    # The locked corners carry no period, so the bench holds it here.
    variable periods {tt 6e-9 ss 10e-9}

    variable ramp $afra_hysteresis::ramp
    variable load 23.4e-15
    variable step 5e-12
    variable bits 4
    variable power_up 1e-9
    variable start 2e-9

    # RST is held this long after NULL is applied, from the extracted
    # adder's NULL latency at ss with a margin (doc/adder4.md)
    variable reset_time 4.5e-9

    variable driver afra_inv_1
    variable data wavefront.dat
    variable report_name wavefront.steps

    # The resting current with RST held, at the deck's own t = 0 (KI
    # low) and with KI high, over the Liberty leakage of the states that
    # the cells rest in there. The band admits the Liberty's own spread
    # and leaves out a factor of 2 either way (doc/adder4.md).
    variable rest_points {ki_low 0 ki_high 1}
    variable rest_band {0.8 1.25}
    variable rest_dir rest

    # The mean supply current over the last 0.5 ns before each source
    # edge from DATA 2 to the RST release, against a bound that the
    # leakage tail inside a wavefront clears many times over
    variable window 0.5e-9
    variable window_bound 2e-6
}

proc afra_wavefront::top {style} {
    if {![regexp {^[a-z]+$} $style]} {
        error "style '$style' is not a lower-case word such as static"
    }
    return adder4_$style
}

# Operands of every wavefront as {X Y CI}: a full ripple, then eight
# sets in which every bit's full adder sees each of its 8 input
# combinations once. Bit 0 takes x y c from the three bits of the set's
# index. At each higher bit, the four sets whose carry into it is 0
# take x y = 00, 01, 10, 11 in turn, and so do the four whose carry is 1.
proc afra_wavefront::operands {} {
    variable bits
    set sets {}
    for {set index 0} {$index < 8} {incr index} {
        lappend sets [list [expr {($index >> 2) & 1}] [expr {($index >> 1) & 1}] [expr {$index & 1}]]
    }
    for {set bit 1} {$bit < $bits} {incr bit} {
        set taken {0 0}
        for {set index 0} {$index < 8} {incr index} {
            lassign [lindex $sets $index] x y ci
            set carry [carry_into [lindex $sets $index] $bit]
            set pair [lindex $taken $carry]
            lset taken $carry [expr {$pair + 1}]
            lset sets $index [list [expr {$x | (($pair >> 1) << $bit)}] [expr {$y | (($pair & 1) << $bit)}] $ci]
        }
    }
    coverage $sets 2
    return [linsert $sets 0 [list [expr {(1 << $bits) - 1}] 0 1]]
}

# Refuse operand sets unless every bit's full adder sees each of its 8
# input combinations exactly once; first is the first set's wavefront
proc afra_wavefront::coverage {sets first} {
    variable bits
    set limit [expr {1 << $bits}]
    set number $first
    foreach set $sets {
        if {[llength $set] != 3} {
            error "wavefront $number has operands '$set', not X Y CI"
        }
        lassign $set x y ci
        foreach name {X Y} value [list $x $y] {
            if {![string is digit -strict $value] || $value >= $limit} {
                error "wavefront $number has $name = '$value', not an integer from 0 to [expr {$limit - 1}]"
            }
        }
        if {$ci ni {0 1}} {
            error "wavefront $number has CI = '$ci', not 0 or 1"
        }
        incr number
    }
    set problems {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set seen [dict create]
        set number $first
        foreach set $sets {
            lassign $set x y
            dict lappend seen [format %d%d%d [expr {($x >> $bit) & 1}] [expr {($y >> $bit) & 1}] \
                [carry_into $set $bit]] $number
            incr number
        }
        for {set combination 0} {$combination < 8} {incr combination} {
            set key [format %d%d%d [expr {$combination >> 2}] [expr {($combination >> 1) & 1}] [expr {$combination & 1}]]
            set name [format "x=%s y=%s c=%s" {*}[split $key {}]]
            if {![dict exists $seen $key]} {
                lappend problems "bit $bit never sees $name"
            } elseif {[llength [dict get $seen $key]] > 1} {
                lappend problems "bit $bit sees $name in wavefronts [join [dict get $seen $key] { and }]"
            }
        }
    }
    if {[llength $problems]} {
        error "the operands do not give every bit each input combination once: [join $problems {; }]"
    }
}

# Carry into a bit of X + Y + CI
proc afra_wavefront::carry_into {set bit} {
    lassign $set x y ci
    set mask [expr {(1 << $bit) - 1}]
    return [expr {((($x & $mask) + ($y & $mask) + $ci) >> $bit) & 1}]
}

# Operands of a deck's heading, as {X Y CI} for each wavefront
proc afra_wavefront::deck_operands {path} {
    if {![file exists $path]} {
        error "no deck $path"
    }
    set chan [open $path r]
    set lines [lsearch -all -inline -glob [split [read $chan] \n] {\* Operands X + Y + CI:*}]
    close $chan
    if {[llength $lines] != 1} {
        error "$path has [llength $lines] operands lines, not one"
    }
    set sets {}
    foreach text [split [string range [lindex $lines 0] [string length "* Operands X + Y + CI:"] end] ,] {
        if {![regexp {^\s*(\d+) \+ (\d+) \+ (\d+)\s*$} $text -> x y ci]} {
            error "$path has operands '[string trim $text]', not X + Y + CI"
        }
        lappend sets [list $x $y $ci]
    }
    return $sets
}

# Times are {offset periods}, that is offset + periods x period.
# Each step runs from its own time to the next step's; the reset step
# follows a tenth DATA set of 15 + 0 + 1 with KI held high.
proc afra_wavefront::schedule {} {
    variable start; variable reset_time
    set sets [operands]
    set steps {}
    set number 0
    foreach set $sets {
        set at $number
        incr number
        lappend steps [dict create kind data number $number operands $set at [list $start $at] \
            until [list $start [expr {$at + 0.5}]]]
        lappend steps [dict create kind null number $number at [list $start [expr {$at + 0.5}]] \
            until [list $start [expr {$at + 1.0}]]]
    }
    set at $number
    incr number
    lappend steps [dict create kind data number $number operands [lindex $sets 0] at [list $start $at] \
        until [list $start [expr {$at + 0.5}]]]
    lappend steps [dict create kind reset number $number at [list $start [expr {$at + 0.5}]] \
        release [list [expr {$start + $reset_time}] [expr {$at + 0.5}]] \
        until [list [expr {$start + $reset_time}] [expr {$at + 1.5}]]]
    return $steps
}

proc afra_wavefront::seconds {time period} {
    lassign $time offset periods
    return [expr {$offset + $periods * $period}]
}

proc afra_wavefront::later {time delay} {
    lassign $time offset periods
    return [list [expr {$offset + $delay}] $periods]
}

# A time as the deck writes it, in terms of .param period
proc afra_wavefront::expression {time} {
    lassign $time offset periods
    if {$periods == 0} {
        return [afra_deck::format_number $offset]
    }
    return "{[afra_deck::format_number $offset]+[afra_deck::format_number $periods]*period}"
}

# Levels of the input rails for a DATA set, by port
proc afra_wavefront::input_levels {operands} {
    variable bits
    lassign $operands x y carry
    set levels [dict create CI0 [expr {!$carry}] CI1 $carry]
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach name {X Y} value [list $x $y] {
            set one [expr {($value >> $bit) & 1}]
            dict set levels "${name}0\[$bit\]" [expr {!$one}]
            dict set levels "${name}1\[$bit\]" $one
        }
    }
    return $levels
}

# Levels of the registered outputs for a DATA set, by port
proc afra_wavefront::output_levels {operands} {
    variable bits
    lassign $operands x y carry
    set sum [expr {$x + $y + $carry}]
    set levels [dict create]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set one [expr {($sum >> $bit) & 1}]
        dict set levels "S0\[$bit\]" [expr {!$one}]
        dict set levels "S1\[$bit\]" $one
    }
    set carry_out [expr {($sum >> $bits) & 1}]
    dict set levels CO0 [expr {!$carry_out}]
    dict set levels CO1 $carry_out
    return $levels
}

# Source points of an input rail, KI or RST over the whole schedule
proc afra_wavefront::points {port steps} {
    variable ramp; variable power_up
    set high "{vdd}"
    if {$port eq "RST"} {
        set points [list 0 $high [afra_deck::format_number $power_up] $high \
            [afra_deck::format_number [expr {$power_up + $ramp}]] 0]
    } else {
        set points {0 0}
    }
    set level 0
    foreach step $steps {
        set at [dict get $step at]
        switch -- [dict get $step kind] {
            data {
                if {$port eq "KI"} {
                    set next 1
                } elseif {$port eq "RST"} {
                    set next 0
                } else {
                    set next [dict get [input_levels [dict get $step operands]] $port]
                }
            }
            null {
                set next 0
            }
            reset {
                set next [expr {$port eq "KI" || $port eq "RST"}]
            }
        }
        if {$next != $level} {
            lappend points [expression $at] [expr {$level ? $high : 0}] \
                [expression [later $at $ramp]] [expr {$next ? $high : 0}]
            set level $next
        }
        if {$port eq "RST" && [dict get $step kind] eq "reset"} {
            set release [dict get $step release]
            lappend points [expression $release] $high [expression [later $release $ramp]] 0
            set level 0
        }
    }
    return $points
}

proc afra_wavefront::ports {style root} {
    set top [top $style]
    set path [file join $root blocks $top.spice]
    return [dict get [afra_netlist::read_spice $path $top $root] ports]
}

# Vectors that the deck writes, in its order
proc afra_wavefront::vectors {ports} {
    set result {}
    foreach port [afra_reset::outputs $ports] {
        lappend result "v([afra_reset::node $port])"
    }
    foreach rail [afra_reset::inner_rails] {
        lappend result "v(xadder.$rail)"
    }
    lappend result "i(vadder)"
    return $result
}

# Sources, drivers, the adder on its own supply and the output loads.
# source is a command prefix that gives the lines of an input's voltage
# source from the port and its node.
proc afra_wavefront::circuit {style root source} {
    variable load; variable driver
    set top [top $style]
    set ports [ports $style $root]
    set driver_ports [afra_netlist::cell_ports $root $driver]
    if {$driver_ports ne {A Z VDD VSS}} {
        error "$driver has ports $driver_ports, not A Z VDD VSS"
    }
    set lines {}
    lappend lines "vss vss 0 0"
    lappend lines "vadder vdd_adder 0 {vdd}"
    lappend lines "vdrive vdd_drive 0 {vdd}"

    # inputs through inverter pairs on the drivers' supply
    lappend lines "" "* inputs, KI and RST through $driver pairs on their own supply"
    set nodes {}
    foreach port $ports {
        switch -regexp -- $port {
            {^VDD$} {
                lappend nodes vdd_adder
            }
            {^VSS$} {
                lappend nodes vss
            }
            default {
                set node [afra_reset::node $port]
                lappend nodes $node
                if {$port in [afra_reset::outputs $ports]} continue
                if {$port ni {KI RST} && ![dict exists [input_levels {0 0 0}] $port]} {
                    error "port $port of $top is neither an operand, KI, RST, an output nor a supply"
                }
                lappend lines {*}[{*}$source $port $node]
                lappend lines "xdrive_${node}_a source_$node drive_$node vdd_drive vss $driver"
                lappend lines "xdrive_${node}_b drive_$node $node vdd_drive vss $driver"
            }
        }
    }

    # the adder on its own supply, with a load on every output
    lappend lines "" "* $top on its own supply"
    lappend lines "xadder [join $nodes { }] $top"
    foreach port [afra_reset::outputs $ports] {
        lappend lines "cload_[afra_reset::node $port] [afra_reset::node $port] 0 [afra_deck::format_number $load]"
    }
    return $lines
}

proc afra_wavefront::wave_source {steps port node} {
    return [afra_hysteresis::wrap "v$node source_$node 0" [points $port $steps]]
}

# The deck the run includes after the models, vdd, the cells and
# .param period
proc afra_wavefront::deck {style root} {
    variable step; variable data
    set top [top $style]
    set steps [schedule]
    set ports [ports $style $root]
    set lines {}
    lappend lines "* wavefront_$style: $top through [llength [operands]] DATA and NULL wavefronts and a reset from DATA"
    lappend lines "* Written by benches/wavefront.tcl (make benches); change the generator, not this file."
    lappend lines "* The run defines period and vdd and includes the models and cells before this deck."
    lappend lines "* Operands X + Y + CI: [join [lmap set [operands] {join $set { + }}] {, }]"
    lappend lines "* Wavefronts 2 to 9 give every bit's full adder each of its 8 input combinations once."
    lappend lines ""
    lappend lines {*}[circuit $style $root [list afra_wavefront::wave_source $steps]]

    set stop [later [dict get [lindex $steps end] until] 0.1e-9]
    set format_step [afra_deck::format_number $step]
    lappend lines "" ".tran $format_step [expression $stop] 0 $format_step"
    lappend lines ".control"
    lappend lines "run"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata $data [join [vectors $ports] { }]"
    lappend lines ".endc"
    return [join $lines \n]\n
}

# Time from a reference to the last crossing of a level, upward for
# rise and downward for fall, before a window's end; empty where the
# wave ends on the other side of the level
proc afra_wavefront::crossing {times values from to level sense} {
    set sign [expr {$sense eq "rise" ? 1.0 : -1.0}]
    if {$sign * ([afra_hysteresis::value_at $times $values $to] - $level) < 0} {
        return ""
    }
    set crossing $from
    set t0 $from
    set v0 [expr {$sign * ([afra_hysteresis::value_at $times $values $from] - $level)}]
    set first [lsearch -sorted -real -bisect $times $from]
    for {set index [expr {$first + 1}]} {$index <= [llength $times]} {incr index} {
        if {$index == [llength $times] || [lindex $times $index] >= $to} {
            set t1 $to
            set v1 [expr {$sign * ([afra_hysteresis::value_at $times $values $to] - $level)}]
        } else {
            set t1 [lindex $times $index]
            set v1 [expr {$sign * ([lindex $values $index] - $level)}]
        }
        if {$v0 < 0 && $v1 >= 0} {
            set crossing [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
        }
        if {$t1 >= $to} break
        set t0 $t1
        set v0 $v1
    }
    return [expr {$crossing - $from}]
}

# Judge the waves of one run: a dict of errors, steps and figures
proc afra_wavefront::evaluate {path ports period vdd} {
    variable ramp
    set vectors [vectors $ports]
    set waves [afra_hysteresis::read_waves $path $vectors]
    set times [dict get $waves time]
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set outputs [afra_reset::outputs $ports]
    set errors {}
    set results {}
    foreach step [schedule] {
        set kind [dict get $step kind]
        set number [dict get $step number]
        set at [seconds [dict get $step at] $period]
        set until [seconds [dict get $step until] $period]
        set edge [expr {$at + $ramp / 2}]
        set latency ""
        set slowest ""
        set margin ""
        set incomplete ""
        switch -- $kind {
            data {
                set want [output_levels [dict get $step operands]]
                foreach port $outputs {
                    set wave [dict get $waves "v([afra_reset::node $port])"]
                    if {[dict get $want $port]} {
                        set value [afra_hysteresis::value_at $times $wave $until]
                        if {$value < $high} {
                            lappend errors "DATA $number: $port is [format %.3f $value] V at the check, under 90% of VDD"
                            set incomplete $port
                            continue
                        }
                        set delay [crossing $times $wave $edge $until $high rise]
                    } else {
                        lassign [afra_hysteresis::extremes $times $wave $at $until] least greatest
                        if {$greatest > $low} {
                            lappend errors "DATA $number: $port reaches [format %.3f $greatest] V, over 10% of VDD"
                        }
                        continue
                    }
                    if {$latency eq "" || $delay > $latency} {
                        set latency $delay
                        set slowest $port
                    }
                }
            }
            null {
                foreach port $outputs {
                    set wave [dict get $waves "v([afra_reset::node $port])"]
                    set value [afra_hysteresis::value_at $times $wave $until]
                    if {$value > $low} {
                        lappend errors "NULL $number: $port is [format %.3f $value] V at the check, over 10% of VDD"
                        set incomplete $port
                        continue
                    }
                    set delay [crossing $times $wave $edge $until $low fall]
                    if {$latency eq "" || $delay > $latency} {
                        set latency $delay
                        set slowest $port
                    }
                }
            }
            reset {
                # the gates' own NULL latency, which the reset time must exceed
                set release [seconds [dict get $step release] $period]
                foreach rail [afra_reset::inner_rails] {
                    set delay [crossing $times [dict get $waves "v(xadder.$rail)"] $edge $release $low fall]
                    if {$delay eq ""} {
                        set latency ""
                        set slowest "$rail, still above 10% of VDD at the release"
                        break
                    }
                    if {$latency eq "" || $delay > $latency} {
                        set latency $delay
                        set slowest $rail
                    }
                }
                foreach port $outputs {
                    lassign [afra_hysteresis::extremes $times [dict get $waves "v([afra_reset::node $port])"] $release $until] least greatest
                    if {$greatest > $low} {
                        lappend errors "reset: $port reaches [format %.3f $greatest] V in the period after RST falls"
                    }
                }
                set until $release
            }
        }
        if {$incomplete ne ""} {
            set latency ""
            set slowest "$incomplete, missed the check"
        }
        if {$latency ne ""} {
            set margin [expr {$until - $edge - $latency}]
        }
        lappend results [dict create kind $kind number $number latency $latency slowest $slowest margin $margin]
    }
    return [dict create errors $errors steps $results]
}

# Figures of an evaluation, as name = value lines
proc afra_wavefront::figures {evaluation period} {
    set lines [list "errors = [llength [dict get $evaluation errors]]" \
        "period_ns = [format %.1f [expr {$period * 1e9}]]"]
    set least [dict create data "" null "" reset ""]
    foreach result [dict get $evaluation steps] {
        set kind [dict get $result kind]
        set latency [dict get $result latency]
        if {$latency eq ""} continue
        set name [expr {$kind eq "reset" ? "reset_null_ps" : "${kind}_ps_[dict get $result number]"}]
        lappend lines "$name = [format %.1f [expr {$latency * 1e12}]]"
        set margin [dict get $result margin]
        if {[dict get $least $kind] eq "" || $margin < [dict get $least $kind]} {
            dict set least $kind $margin
        }
    }
    foreach kind {data null reset} {
        if {[dict get $least $kind] ne ""} {
            lappend lines "${kind}_margin_ps = [format %.1f [expr {[dict get $least $kind] * 1e12}]]"
        }
    }
    return $lines
}

# Supply figures over wavefronts 2 to 9, from the DATA edge of the
# second to that of the tenth, and the spectrum's wall time in ms
proc afra_wavefront::supply {path period} {
    set from ""
    foreach step [schedule] {
        if {[dict get $step kind] eq "data" && [dict get $step number] == 2} {
            set from [seconds [dict get $step at] $period]
        }
    }
    set waves [afra_hysteresis::read_waves $path {i(vadder)}]
    return [afra_supply::figures [dict get $waves time] [dict get $waves i(vadder)] $from $period]
}

# One line a step, for the report beside the waves
proc afra_wavefront::report_lines {evaluation} {
    set lines {}
    foreach result [dict get $evaluation steps] {
        set latency [dict get $result latency]
        set text [expr {$latency eq "" ? "no latency" : [format "%7.1f ps, margin %7.1f ps" \
            [expr {$latency * 1e12}] [expr {[dict get $result margin] * 1e12}]]}]
        lappend lines [format "%-5s %2d  %s  slowest %s" [dict get $result kind] [dict get $result number] \
            $text [dict get $result slowest]]
    }
    foreach error [dict get $evaluation errors] {
        lappend lines "error: $error"
    }
    return $lines
}

proc afra_wavefront::period {corner} {
    variable periods
    if {![dict exists $periods $corner]} {
        error "corner '$corner' has no wavefront period; the bench knows [join [dict keys $periods] { and }]"
    }
    return [dict get $periods $corner]
}

# Run ngspice on run.sp in a folder, and stop on any error it reports
proc afra_wavefront::ngspice {dir} {
    set log [file join $dir ngspice.log]
    if {[catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c "cd '$dir' && ngspice -b run.sp > ngspice.log 2>&1"}]} {
        error "ngspice failed; see $log"
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    if {[regexp -line {^.*(Error|error:|aborted|Timestep too small).*$} $text line]} {
        error "ngspice reported '[string trim $line]'; see $log"
    }
}

proc afra_wavefront::run_deck {dir title lines} {
    file mkdir $dir
    afra_deck::spiceinit $dir
    set chan [open [file join $dir run.sp] w]
    puts $chan "* $title"
    puts $chan [join $lines \n]
    puts $chan ".end"
    close $chan
    ngspice $dir
}

# Run ngspice in a folder on a deck that includes the committed one
proc afra_wavefront::simulate {dir deck header netlist period title} {
    foreach file [list $deck $header $netlist] {
        if {![file exists $file]} {
            error "no file $file"
        }
    }
    file delete [file join $dir $afra_wavefront::data]
    run_deck $dir $title [list ".include [file normalize $header]" ".include [file normalize $netlist]" \
        ".param period=[afra_deck::format_number $period]" ".include [file normalize $deck]"]
    return [file join $dir $afra_wavefront::data]
}

# Resting current

# DC source of an input at the resting points: RST held high and every
# operand rail low; KI is set by each point in turn
proc afra_wavefront::rest_source {port node} {
    return [list "v$node source_$node 0 [expr {$port eq "RST" ? "{vdd}" : 0}]"]
}

# Deck of the resting points, one operating point for each, written
# after the models, vdd and the cells
proc afra_wavefront::rest_deck {style root vdd} {
    variable rest_points
    set lines [circuit $style $root afra_wavefront::rest_source]
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames"
    foreach {name level} $rest_points {
        lappend lines "alter vki dc = [afra_deck::format_number [expr {$level * $vdd}]]" "op" \
            "wrdata rest_$name.dat i(vadder)"
    }
    lappend lines ".endc"
    return $lines
}

# Current drawn from the adder's supply in one operating point's output
proc afra_wavefront::rest_current {path} {
    if {![file exists $path]} {
        error "no operating point output $path"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {[llength $lines] != 2} {
        error "$path holds [llength $lines] lines, not a header and one operating point"
    }
    lassign $lines header values
    set column [lsearch -exact $header i(vadder)]
    if {$column < 0} {
        error "$path has no column i(vadder)"
    }
    if {[llength $values] != [llength $header]} {
        error "$path: [llength $values] values under [llength $header] names"
    }
    set value [lindex $values $column]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$path: the current '$value' is not a number"
    }

    # ngspice gives the current into the source's positive node
    return [expr {-$value}]
}

# Run the resting points in a folder: the current drawn at each, by name
proc afra_wavefront::rest_run {dir style root header netlist vdd} {
    variable rest_points
    foreach file [list $header $netlist] {
        if {![file exists $file]} {
            error "no file $file"
        }
    }
    foreach {name level} $rest_points {
        file delete [file join $dir rest_$name.dat]
    }
    set lines [list ".include [file normalize $header]" ".include [file normalize $netlist]"]
    lappend lines {*}[rest_deck $style $root $vdd]
    run_deck $dir "wavefront_$style: resting supply current of [top $style] with RST held" $lines
    set currents [dict create]
    foreach {name level} $rest_points {
        dict set currents $name [rest_current [file join $dir rest_$name.dat]]
    }
    return $currents
}

# State of every cell at a resting point, from the gate network of the
# style's schematic netlist with every operand rail low, RST high and
# KI at the given level: a list of instance, cell and a dict of its
# pins' levels and Z's
proc afra_wavefront::rest_states {style root ki} {
    set top [top $style]
    set netlist [afra_netlist::read_spice [file join $root blocks $top.spice] $top $root]
    set ports [dict get $netlist ports]
    afra_network::load [dict get $netlist gates]
    foreach port $ports {
        if {$port in {VDD VSS} || $port in [afra_reset::outputs $ports]} continue
        afra_network::set_level $port [expr {$port eq "RST" ? 1 : ($port eq "KI" ? $ki : 0)}]
    }
    afra_network::levels
    set states {}
    dict for {name gate} [dict get $netlist gates] {
        set cell [dict get $gate cell]
        set state [dict create]
        foreach pin [afra_model::get $cell inputs] net [dict get $gate inputs] {
            dict set state $pin [afra_network::level $net]
        }
        set reset [afra_model::get $cell reset]
        if {$reset ne ""} {
            dict set state $reset [afra_network::level [dict get $gate reset]]
        }
        dict set state [afra_model::get $cell output] [afra_network::level [dict get $gate output]]
        lappend states $name $cell $state
    }
    return $states
}

# A Liberty condition such as !A&B&Z as a dict of pin and level
proc afra_wavefront::condition {when} {
    set state [dict create]
    foreach term [split $when &] {
        if {![regexp {^\s*(!?)([A-Za-z_][A-Za-z0-9_]*)\s*$} $term -> not pin] || [dict exists $state $pin]} {
            error "'$when' is not a conjunction of pins"
        }
        dict set state $pin [expr {$not eq "" ? 1 : 0}]
    }
    return $state
}

proc afra_wavefront::same_state {one other} {
    if {[lsort [dict keys $one]] ne [lsort [dict keys $other]]} {
        return 0
    }
    dict for {pin level} $one {
        if {[dict get $other $pin] != $level} {
            return 0
        }
    }
    return 1
}

# Liberty leakage of a list of instance, cell and state, as a current at
# the Liberty's voltage in A
proc afra_wavefront::liberty_rest {library states} {
    set path [dict get $library path]
    set total 0.0
    foreach {name cell state} $states {
        set found {}
        foreach entry [afra_lib::leakage_states $library $cell] {
            lassign $entry power when
            if {[same_state [condition $when] $state]} {
                lappend found $power
            }
        }
        if {[llength $found] != 1} {
            error "$path gives $cell [llength $found] leakage states for [afra_model::when $state], which $name rests in"
        }
        set total [expr {$total + [lindex $found 0] / [dict get $library voltage]}]
    }
    return $total
}

# Where a resting current's ratio to the Liberty sum leaves the band, a
# sentence that says so, else ""
proc afra_wavefront::rest_judge {ratio} {
    variable rest_band
    lassign $rest_band low high
    if {!($ratio >= $low && $ratio <= $high)} {
        return "the ratio [format %.4f $ratio] lies outside [format %g $low] to [format %g $high]"
    }
    return ""
}

# Resting figures of each point, as name = value lines, and the report's
# lines on them
proc afra_wavefront::rest_figures {style root corner vdd currents} {
    variable rest_points
    set library [dict get [afra_hysteresis::libraries $root] $corner]
    set voltage [dict get $library voltage]
    if {abs($voltage - $vdd) > 1e-6} {
        error "the run is at $vdd V but the Liberty of corner $corner at $voltage V, so its leakage sets no resting current"
    }
    set lines {}
    set report {}
    foreach {name level} $rest_points {
        if {![dict exists $currents $name]} {
            error "no resting current at $name"
        }
        set current [dict get $currents $name]
        set sum [liberty_rest $library [rest_states $style $root $level]]
        set ratio [expr {$current / $sum}]
        lappend lines "rest_na_$name = [format %.3f [expr {$current * 1e9}]]" \
            "rest_liberty_na_$name = [format %.3f [expr {$sum * 1e9}]]" "rest_ratio = [format %.4f $ratio]"
        set verdict [rest_judge $ratio]
        lappend report [format "rest  %-7s  %9.3f nA against %9.3f nA from the Liberty%s" $name \
            [expr {$current * 1e9}] [expr {$sum * 1e9}] [expr {$verdict eq "" ? "" : ", $verdict"}]]
    }
    return [list $lines $report]
}

# Windows before the source edges

# Source edges from DATA 2 to the RST release, each a dict of its name,
# time, the step before it and the last rail crossing in that step, ""
# where that step has no latency
proc afra_wavefront::edges {evaluation period} {
    variable ramp
    set edges {}
    set crossing ""
    set before ""
    foreach step [schedule] result [dict get $evaluation steps] {
        set kind [dict get $step kind]
        set number [dict get $step number]
        set at [seconds [dict get $step at] $period]
        set name [expr {$kind eq "reset" ? "reset" : "[string toupper $kind] $number"}]
        if {$before ne "" && ($kind eq "reset" || $number >= 2)} {
            lappend edges [dict create name $name time $at before $before crossing $crossing]
        }
        set latency [dict get $result latency]
        set crossing [expr {$latency eq "" ? "" : $at + $ramp / 2 + $latency}]
        set before [list $kind $name]
        if {$kind eq "reset"} {
            lappend edges [dict create name release time [seconds [dict get $step release] $period] \
                before $before crossing $crossing]
        }
    }
    return $edges
}

# Mean current drawn over the window before each edge: a list of dicts
# of the edge's name and the mean, or of a note where the step before
# missed its check, which the errors count already
proc afra_wavefront::windows {times currents evaluation period} {
    variable window
    set edges [edges $evaluation $period]
    set from [expr {[dict get [lindex $edges 0] time] - $window}]
    set to [dict get [lindex $edges end] time]
    set drawn [afra_supply::drawn $times $currents $from $to]
    set results {}
    foreach edge $edges {
        set end [dict get $edge time]
        set begin [expr {$end - $window}]
        lassign [dict get $edge before] kind before
        set crossing [dict get $edge crossing]
        if {$crossing eq ""} {
            if {$kind eq "reset"} {
                error "the gates are not at NULL by the RST release, so the window before it holds no resting current"
            }
            lappend results [dict create name [dict get $edge name] note "left out, $before missed its check"]
            continue
        }
        if {$crossing > $begin} {
            error "the window before [dict get $edge name] begins [format %.1f [expr {($crossing - $begin) * 1e12}]] ps\
                before the last rail of $before crosses, so it would hold that rail's switching"
        }
        lappend results [dict create name [dict get $edge name] mean [afra_hysteresis::mean $times $drawn $begin $end]]
    }
    return $results
}

# The window whose mean lies farthest from zero, as a dict of its name
# and mean
proc afra_wavefront::largest_window {windows} {
    set largest ""
    foreach result $windows {
        if {![dict exists $result mean]} continue
        if {$largest eq "" || abs([dict get $result mean]) > abs([dict get $largest mean])} {
            set largest $result
        }
    }
    if {$largest eq ""} {
        error "no window before a source edge could be placed"
    }
    return $largest
}

proc afra_wavefront::window_judge {mean} {
    variable window_bound
    if {!(abs($mean) < $window_bound)} {
        return "over the bound of [format %.1f [expr {$window_bound * 1e9}]] nA"
    }
    return ""
}

# Window figure of a run's waves, as name = value lines, and the
# report's lines on every window
proc afra_wavefront::window_figures {path evaluation period} {
    variable window
    set waves [afra_hysteresis::read_waves $path {i(vadder)}]
    set windows [windows [dict get $waves time] [dict get $waves i(vadder)] $evaluation $period]
    set largest [largest_window $windows]
    set report {}
    foreach result $windows {
        if {[dict exists $result note]} {
            lappend report [format "window before %-8s %s" [dict get $result name] [dict get $result note]]
            continue
        }
        set verdict [window_judge [dict get $result mean]]
        lappend report [format "window before %-8s %9.1f nA%s" [dict get $result name] \
            [expr {[dict get $result mean] * 1e9}] [expr {$verdict eq "" ? "" : ", $verdict"}]]
    }
    set lines [list "pre_edge_na = [format %.1f [expr {[dict get $largest mean] * 1e9}]]"]
    return [list $lines $report [dict get $largest name]]
}

# Probed nets that a netlist's subcircuit lacks. An extraction whose
# match failed names only the nets labelled in the top cell, and
# ngspice would find that out only after the whole transient.
proc afra_wavefront::missing_nets {netlist top nets} {
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    set chan [open $netlist r]
    set text [read $chan]
    close $chan
    set inside 0
    set found 0
    set names [dict create]
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $top}]
            set found [expr {$found || $inside}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string match {\**} $first]} continue
        foreach word [lrange $words 1 end] {
            dict set names $word 1
        }
    }
    if {!$found} {
        error "$netlist holds no subcircuit $top"
    }
    return [lmap net $nets {expr {[dict exists $names $net] ? [continue] : $net}}]
}

# The bench as signoff's command: one run at SIGNOFF_CORNER
proc afra_wavefront::run {style root} {
    variable report_name
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; signoff runs this as the bench's command"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is '$vdd', not a supply voltage"
    }
    set corner $::env(SIGNOFF_CORNER)
    set period [period $corner]
    set dir $::env(SIGNOFF_DIR)
    set deck [file join $root benches wavefront_$style.sp]
    if {[deck_operands $deck] ne [operands]} {
        error "$deck holds other operands than the bench; make benches writes it again"
    }
    set missing [missing_nets $::env(SIGNOFF_NETLIST) [top $style] [afra_reset::inner_rails]]
    if {[llength $missing]} {
        error "the extracted [top $style] has no net [join $missing {, }], so its gate outputs cannot be probed"
    }
    puts "wavefront: [top $style] at $corner, [format %.1f [expr {$period * 1e9}]] ns period, in $dir"

    # resting points first, which take seconds
    set currents [rest_run [file join $dir $afra_wavefront::rest_dir] $style $root $::env(SIGNOFF_HEADER) \
        $::env(SIGNOFF_NETLIST) $vdd]
    lassign [rest_figures $style $root $corner $vdd $currents] rest_lines rest_report
    puts [join $rest_report \n]

    set begin [clock milliseconds]
    set waves [simulate $dir $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $period \
        "wavefront_$style at $corner"]
    puts "wavefront: ngspice ran for [format %.0f [expr {([clock milliseconds] - $begin) / 1000.0}]] s"
    set evaluation [evaluate $waves [ports $style $root] $period $vdd]
    lassign [supply $waves $period] supply elapsed
    set report [concat [report_lines $evaluation] $rest_report]
    set chan [open [file join $dir $report_name] w]
    puts $chan [join $report \n]
    close $chan
    puts [join [figures $evaluation $period] \n]
    puts [join $supply \n]
    puts "wavefront: the supply current's spectrum took $elapsed ms"
    puts [join $rest_lines \n]
    puts [join $report \n]

    # the windows come last, because a window that would hold switching
    # stops the run
    lassign [window_figures $waves $evaluation $period] window_lines window_report largest
    set chan [open [file join $dir $report_name] a]
    puts $chan [join $window_report \n]
    close $chan
    puts [join $window_report \n]
    puts "wavefront: the largest mean current before an edge is in the window before $largest"
    puts [join $window_lines \n]
}

proc afra_wavefront::main {arguments} {
    global wavefront_dir
    set root [file dirname $wavefront_dir]
    set usage "usage: tclsh benches/wavefront.tcl deck STYLE OUTPUT.sp | run STYLE"
    switch -- [lindex $arguments 0] {
        deck {
            if {[llength $arguments] != 3} {
                puts stderr $usage
                exit 2
            }
            lassign $arguments -> style path
            set text [deck $style $root]
            file mkdir [file dirname $path]
            set chan [open $path w]
            puts -nonewline $chan $text
            close $chan
            puts "wrote $path"
        }
        run {
            if {[llength $arguments] != 2} {
                puts stderr $usage
                exit 2
            }
            run [lindex $arguments 1] $root
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {afra_wavefront::main $argv} message]} {
        puts stderr "wavefront: $message"
        exit 1
    }
}
