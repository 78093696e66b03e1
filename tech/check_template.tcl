# Template measurements of a built cell

namespace eval afra_check {
    variable height 3.36
    variable site   0.48
    variable pitch  0.42
    variable well_y 1.74
    variable gate_keep   0.09
    variable active_keep 0.105
    variable pad_x 0.145
    variable pad_y 0.105
    variable pin_tracks {2 3 4 5 6}
    variable eps 0.0005
    # Metal2 of the kit's Via1_XX pad and of a column's wire,
    # and M2.b, the Metal2 spacing
    variable via2_x 0.145
    variable via2_y 0.10
    variable wire2_x 0.10
    variable m2_space 0.21

    # Magic types that write GatPoly and Activ
    variable gatpoly {poly polycont nmos pmos}
    variable activ {ndiff pdiff nmos pmos ndiffc pdiffc psd nsd psc nsc ptap ntap ptapc ntapc}
}

proc afra_check::slurp {path} {
    if {![file exists $path]} {
        error "afra_check: $path does not exist"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# Cell names listed in the library section of a sign-off configuration
proc afra_check::library_cells {config} {
    set text [slurp $config]
    if {![regexp {\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "afra_check: no cells list in $config"
    }
    return [regexp -all -inline {[a-z0-9_]+} $list]
}

# Read rectangles, labels and properties from a .mag file, in um
proc afra_check::read_mag {path} {
    set lines [split [slurp $path] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "afra_check: $path is not a Magic layout (first line '[lindex $lines 0]')"
    }
    set unit 0.01
    set layer ""
    set rects [dict create]
    set props [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $line eq "magic"} continue
        if {[regexp {^tech (\S+)$} $line -> tech]} continue
        if {[regexp {^timestamp \d+$} $line]} continue
        if {[regexp {^magscale (\d+) (\d+)$} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$layer eq ""} {
                error "afra_check: $path:$number: rect outside a layer section"
            }
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                           [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            continue
        }
        if {$layer eq "labels" && [regexp {^(rlabel|flabel|port) } $line]} continue
        if {$layer eq "properties" && [regexp {^string (\S+) ?(.*)$} $line -> key value]} {
            dict set props $key $value
            continue
        }
        if {$layer eq "end"} continue
        error "afra_check: $path:$number: cannot read '$line'"
    }
    if {$layer ne "end"} {
        error "afra_check: $path ends without '<< end >>'"
    }
    if {![dict exists $props FIXED_BBOX]} {
        error "afra_check: $path has no FIXED_BBOX"
    }
    set bbox [lmap v [dict get $props FIXED_BBOX] {expr {$v * $unit}}]
    set hints {}
    if {[dict exists $props MASKHINTS_PSD]} {
        set values [dict get $props MASKHINTS_PSD]
        if {[llength $values] % 4 != 0} {
            error "afra_check: $path: MASKHINTS_PSD holds [llength $values] numbers, not whole rectangles"
        }
        foreach {x1 y1 x2 y2} $values {
            lappend hints [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                               [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return [dict create rects $rects bbox $bbox psd $hints]
}

# Read a LEF macro: its name, class and size, each pin's direction, use, Metal1
# rectangles and ports on every layer, and the Metal2 rectangles of its
# obstructions
proc afra_check::read_lef {path} {
    set text [slurp $path]
    if {![regexp {MACRO\s+(\S+)} $text -> macro]} {
        error "afra_check: $path holds no MACRO"
    }
    set size ""
    set class ""
    set pins [dict create]
    set obs {}
    set section ""
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^SIZE } $line]} {
            if {![regexp {^SIZE ([\d.]+) BY ([\d.]+) ;$} $line -> width height]} {
                error "afra_check: $path:$number: cannot read '$line'"
            }
            set size [list $width $height]
            continue
        }
        if {$section eq "" && [regexp {^CLASS (.+) ;$} $line -> class]} continue
        if {[regexp {^PIN (\S+)$} $line -> pin]} {
            set section pin
            dict set pins $pin [dict create direction "" use SIGNAL rects {} ports {} line $number]
            continue
        }
        if {$line eq "OBS"} {
            set section obs
            continue
        }
        if {$section eq ""} continue

        # close the section
        if {$section eq "pin" && [regexp {^END (\S+)$} $line -> name] && $name eq $pin} {
            set section ""
            continue
        }
        if {$section eq "obs" && $line eq "END"} {
            set section ""
            continue
        }

        if {[regexp {^LAYER (\S+) ;$} $line -> layer]} continue
        if {[regexp {^RECT } $line]} {
            if {![regexp {^RECT (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) ;$} $line -> x1 y1 x2 y2]} {
                error "afra_check: $path:$number: cannot read '$line'"
            }
            if {$section eq "pin"} {
                dict with pins $pin {lappend ports [list $layer $x1 $y1 $x2 $y2]}
            }
            if {$section eq "pin" && $layer eq "Metal1"} {
                dict with pins $pin {lappend rects [list $x1 $y1 $x2 $y2]}
            } elseif {$section eq "obs" && $layer eq "Metal2"} {
                lappend obs [list $x1 $y1 $x2 $y2]
            }
            continue
        }
        if {$section eq "pin" && [regexp {^USE (\S+) ;$} $line -> use]} {
            dict set pins $pin use $use
            continue
        }
        if {$section eq "pin" && [regexp {^DIRECTION (\S+) ;$} $line -> direction]} {
            dict set pins $pin direction $direction
            continue
        }
        if {$section eq "obs"} {
            error "afra_check: $path:$number: cannot read '$line' in OBS"
        }
    }
    if {$section eq "pin"} {
        error "afra_check: $path: PIN $pin has no END"
    }
    if {$section eq "obs"} {
        error "afra_check: $path: OBS has no END"
    }
    return [dict create macro $macro class $class size $size pins $pins obs $obs]
}

# Distance between two rectangles, corner to corner where they lie apart
proc afra_check::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

# Does every rectangle keep the Metal2 spacing from every obstruction?
proc afra_check::clear_of {rects obs} {
    variable m2_space; variable eps
    foreach r $rects {
        foreach o $obs {
            if {[distance $r $o] < $m2_space - $eps} {return 0}
        }
    }
    return 1
}

# Can the router drop a Via1 at (x, y) and leave along the Metal2
# column to the top or the bottom edge, clear of the cell's Metal2?
proc afra_check::reachable {x y obs} {
    variable height; variable via2_x; variable via2_y; variable wire2_x
    set pad [list [expr {$x - $via2_x}] [expr {$y - $via2_y}] [expr {$x + $via2_x}] [expr {$y + $via2_y}]]
    set down [list [expr {$x - $wire2_x}] 0 [expr {$x + $wire2_x}] $y]
    set up [list [expr {$x - $wire2_x}] $y [expr {$x + $wire2_x}] $height]
    return [expr {[clear_of [list $pad $down] $obs] || [clear_of [list $pad $up] $obs]}]
}

# Is the box wholly covered by the union of the rectangles?
proc afra_check::covered {box rects} {
    variable eps
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        foreach x [list $x1 $x2] {if {$x > $bx1 && $x < $bx2} {lappend xs $x}}
        foreach y [list $y1 $y2] {if {$y > $by1 && $y < $by2} {lappend ys $y}}
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set hit 0
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                if {$cx > $x1 - $eps && $cx < $x2 + $eps && $cy > $y1 - $eps && $cy < $y2 + $eps} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {return 0}
        }
    }
    return 1
}

# Does the union of the rectangles run from x = 0 to the width at some height?
proc afra_check::spans {rects width} {
    set ys {}
    foreach r $rects {lappend ys [lindex $r 1] [lindex $r 3]}
    set ys [lsort -real -unique $ys]
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        set low [lindex $ys $j]
        set high [lindex $ys $j+1]
        if {[covered [list 0 $low $width $high] $rects]} {
            return 1
        }
    }
    return 0
}

proc afra_check::fmt {value} {
    return [format %.3f $value]
}

# Every breach of the template in one built cell
proc afra_check::problems {magpath lefpath} {
    variable height; variable site; variable pitch; variable eps
    variable gate_keep; variable active_keep; variable gatpoly; variable activ
    variable pad_x; variable pad_y; variable pin_tracks

    set mag [read_mag $magpath]
    set lef [read_lef $lefpath]
    set pins [dict get $lef pins]
    set found {}

    # check the outline
    lassign [dict get $mag bbox] bx1 by1 width top
    if {abs($bx1) > $eps || abs($by1) > $eps || abs($top - $height) > $eps} {
        lappend found "outline [dict get $mag bbox] is not 0 0 W $height"
    }
    set sites [expr {round($width / $site)}]
    if {abs($sites * $site - $width) > $eps} {
        lappend found "width [fmt $width] um is not a whole number of sites"
    }

    # measure GatPoly and Activ against the top and bottom edges
    set rects [dict get $mag rects]
    foreach {group types keep} [list GatPoly $gatpoly $gate_keep Activ $activ $active_keep] {
        set low 1e9
        set high -1e9
        foreach type $types {
            if {![dict exists $rects $type]} continue
            foreach r [dict get $rects $type] {
                set low [expr {min($low, [lindex $r 1])}]
                set high [expr {max($high, [lindex $r 3])}]
            }
        }
        if {$low < $keep - $eps} {
            lappend found "$group comes [fmt $low] um from the bottom edge, under $keep"
        }
        if {$high > $height - $keep + $eps} {
            lappend found "$group comes [fmt [expr {$height - $high}]] um from the top edge, under $keep"
        }
    }

    # check that NWell and pSD span the cell
    set nwell [expr {[dict exists $rects nwell] ? [dict get $rects nwell] : {}}]
    if {![spans $nwell $width]} {
        lappend found "NWell does not span x = 0 to [fmt $width]"
    }
    if {![spans [dict get $mag psd] $width]} {
        lappend found "pSD does not span x = 0 to [fmt $width]"
    }

    # look for a Via1 access point on every signal pin that the router
    # reaches past the cell's own Metal2
    set obs [dict get $lef obs]
    dict for {name pin} $pins {
        if {[dict get $pin use] ne "SIGNAL"} continue
        set points 0
        set blocked 0
        for {set k 1} {$k < $sites} {incr k} {
            set x [expr {$k * $site}]
            foreach t $pin_tracks {
                set y [expr {$t * $pitch}]
                set pad [list [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]]
                if {![covered $pad [dict get $pin rects]]} continue
                if {[reachable $x $y $obs]} {incr points} else {incr blocked}
            }
        }
        if {!$points && $blocked} {
            lappend found "pin $name offers Via1 access points only where the cell's Metal2 blocks the column"
        } elseif {!$points} {
            lappend found "pin $name offers no Via1 access point on a Metal2 column and Metal1 tracks 2 to 6"
        }
    }
    return $found
}
