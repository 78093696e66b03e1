# Waves for bench tests

# Write PWL waves as ngspice's wrdata does, on the union of their
# times; waves maps each vector to a flat time and value list
proc write_waves {waves vectors {name waves.dat}} {
    set times {}
    dict for {vector points} $waves {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set lines [list "time [join $vectors { }]"]
    foreach time $times {
        set line [format %.6e $time]
        foreach vector $vectors {
            set points [dict get $waves $vector]
            set previous_time 0
            set previous_value [lindex $points 1]
            set value $previous_value
            foreach {t v} $points {
                if {$t >= $time} {
                    if {$t == $previous_time} {
                        set value $v
                    } else {
                        set value [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
                    }
                    break
                }
                set previous_time $t
                set previous_value $v
                set value $v
            }
            append line " " [format %.6e $value]
        }
        lappend lines $line
    }
    set path [makeFile {} $name]
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
    return $path
}
