# Supply-current figures

# Sourced by wavefront.tcl after hysteresis.tcl, whose value_at it uses
package require math::fourier

namespace eval afra_supply {
    variable periods 8
    variable points 8192
    variable corner 1e9
}

# Check a current wave against a window, and return the current drawn
# from the supply at each of its times. ngspice gives a voltage source's
# current as flowing into its positive terminal, so a source that feeds
# a circuit reads negative and the sign is turned here.
proc afra_supply::drawn {times currents from to} {
    if {[llength $times] != [llength $currents]} {
        error "[llength $times] times but [llength $currents] current values"
    }
    if {[llength $times] < 2} {
        error "the current has fewer than two points"
    }
    foreach value [concat $times $currents] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || !(abs($value) < Inf)} {
            error "'$value' is not a finite number"
        }
    }
    if {!($from < $to)} {
        error "the window runs from $from s to $to s"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$first > $from || $last < $to} {
        error "the current runs from $first s to $last s and does not cover the window from $from s to $to s"
    }
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "the current's time goes back from $previous s to $time s"
        }
        set previous $time
    }
    return [lmap value $currents {expr {-$value}}]
}

# Points of a wave within a window, with the window's ends interpolated
proc afra_supply::clip {times values from to} {
    set clipped [list $from [afra_hysteresis::value_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend clipped $time $value
        }
    }
    lappend clipped $to [afra_hysteresis::value_at $times $values $to]
    return $clipped
}

# Largest current drawn and largest current returned within a window.
# Where the supply never takes current back, the second is negative:
# the least current drawn.
proc afra_supply::peaks {times currents from to} {
    set drawn [drawn $times $currents $from $to]
    set greatest -Inf
    set least Inf
    foreach {time value} [clip $times $drawn $from $to] {
        if {$value > $greatest} {
            set greatest $value
        }
        if {$value < $least} {
            set least $value
        }
    }
    return [list $greatest [expr {-$least}]]
}

# Charge drawn within a window by the trapezoidal rule, divided by the
# number of wavefronts in it
proc afra_supply::charge {times currents from to count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "'$count' is not a number of wavefronts"
    }
    set drawn [drawn $times $currents $from $to]
    set total 0.0
    set t0 ""
    foreach {time value} [clip $times $drawn $from $to] {
        if {$t0 ne ""} {
            set total [expr {$total + ($time - $t0) * ($value + $v0) / 2}]
        }
        set t0 $time
        set v0 $value
    }
    return [expr {$total / $count}]
}

# Drawn current at count equal steps from the window's start, the last
# one step before its end, so that the samples repeat with the window
proc afra_supply::resample {times currents from to count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "'$count' is not a number of samples"
    }
    set drawn [drawn $times $currents $from $to]
    set step [expr {($to - $from) / $count}]
    set samples {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set sample 0} {$sample < $count} {incr sample} {
        set time [expr {$from + $sample * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $drawn $index]
        if {$t1 == $t0} {
            lappend samples [lindex $drawn $index+1]
        } else {
            lappend samples [expr {$v0 + ([lindex $drawn $index+1] - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $samples
}

# One-sided spectrum of samples that span a time: {frequency amplitude}
# for every bin from DC to half the sample rate, each amplitude the peak
# of its sine as ngspice's fft reads it
proc afra_supply::spectrum {samples span} {
    variable points
    if {[llength $samples] != $points} {
        error "[llength $samples] samples, not $points"
    }
    if {!($span > 0)} {
        error "the samples span $span s"
    }
    set bins [math::fourier::dft $samples]
    set half [expr {$points / 2}]
    set lines {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        lassign [lindex $bins $bin] real imaginary
        set scale [expr {$bin == 0 || $bin == $half ? 1.0 : 2.0}]
        lappend lines [expr {$bin / $span}] [expr {$scale * hypot($real, $imaginary) / $points}]
    }
    return $lines
}

# The line at a frequency that falls on a bin, the largest line other
# than DC with its frequency, and the share of the energy other than DC
# that lies strictly above the corner frequency
proc afra_supply::lines {spectrum frequency} {
    variable corner
    set step [lindex $spectrum 2]
    set wanted [expr {$frequency / $step}]
    set bin [expr {round($wanted)}]
    if {abs($wanted - $bin) > 1e-6 || $bin < 1 || 2 * $bin + 1 >= [llength $spectrum]} {
        error "[format %.6g $frequency] Hz falls on no bin of a spectrum in steps of [format %.6g $step] Hz"
    }
    set at [lindex $spectrum [expr {2 * $bin + 1}]]
    set largest -1
    set largest_frequency ""
    set total 0.0
    set above 0.0
    set half [expr {[llength $spectrum] / 2 - 1}]
    set index 0
    foreach {line amplitude} $spectrum {
        if {$index > 0} {
            set energy [expr {($index == $half ? 1.0 : 0.5) * $amplitude ** 2}]
            set total [expr {$total + $energy}]
            if {$index - $corner / $step > 1e-6} {
                set above [expr {$above + $energy}]
            }
            if {$amplitude > $largest} {
                set largest $amplitude
                set largest_frequency $line
            }
        }
        incr index
    }
    if {$total == 0} {
        error "the current has no energy other than DC"
    }
    return [dict create at $at largest $largest frequency $largest_frequency share [expr {$above / $total}]]
}

proc afra_supply::decibels {amplitude} {
    if {!($amplitude > 0)} {
        error "a line of $amplitude A has no level in dB uA"
    }
    return [expr {20 * log10($amplitude / 1e-6)}]
}

# Figures of the supply current over a number of periods from a start,
# as name = value lines, with the spectrum's wall time
proc afra_supply::figures {times currents from period} {
    variable periods; variable points
    set to [expr {$from + $periods * $period}]
    lassign [peaks $times $currents $from $to] drawn returned
    set charge [charge $times $currents $from $to $periods]
    set begin [clock milliseconds]
    set samples [resample $times $currents $from $to $points]
    set lines [lines [spectrum $samples [expr {$to - $from}]] [expr {1.0 / $period}]]
    set elapsed [expr {[clock milliseconds] - $begin}]
    set result [list \
        "peak_idd_ua = [format %.1f [expr {$drawn * 1e6}]]" \
        "peak_return_ua = [format %.1f [expr {$returned * 1e6}]]" \
        "charge_fc = [format %.1f [expr {$charge * 1e15}]]" \
        "line_wavefront_dbua = [format %.2f [decibels [dict get $lines at]]]" \
        "line_largest_dbua = [format %.2f [decibels [dict get $lines largest]]]" \
        "line_largest_ghz = [format %.4f [expr {[dict get $lines frequency] * 1e-9}]]" \
        "share_above_1ghz_pct = [format %.2f [expr {[dict get $lines share] * 100}]]"]
    return [list $result $elapsed]
}
