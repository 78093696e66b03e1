# Tap distance check

source [file join [file dirname [file normalize [info script]]] .. tech check_template.tcl]

namespace eval afra_taps {
    variable step 0.01
    variable channel stdout
    variable orients {N S FN FS}
}

# Raise an input error
proc afra_taps::fail {message} {
    return -code error -errorcode {AFRA TAPS} $message
}

proc afra_taps::say {line} {
    variable channel
    puts $channel $line
    flush $channel
}

proc afra_taps::number {value what} {
    if {![string is double -strict $value]} {
        fail "$what: expected a number, found \"$value\""
    }
    return $value
}

# Snap a coordinate to the picometre
# Abutting cells reach the same edge by different sums, and an edge that
# differs in the last bit would split a well.
proc afra_taps::snap {value} {
    return [expr {round($value * 1000000) / 1000000.0}]
}

proc afra_taps::format_um {value} {
    if {$value == Inf} {
        return "no tie"
    }
    return [format "%.3f um" $value]
}

proc afra_taps::format_point {x y} {
    return [format "(%.3f, %.3f)" $x $y]
}

# Split DEF text into tokens
proc afra_taps::tokens {text} {
    regsub -all -line {#.*$} $text {} text
    return [regexp -all -inline {"[^"]*"|[();]|[^\s();"]+} $text]
}

# Read one component statement
proc afra_taps::component {statement path} {
    lassign $statement dash name master
    if {$dash ne "-" || $name eq "" || $master eq "" || $master eq "+"} {
        fail "DEF $path: cannot parse component \"[join $statement]\""
    }
    set place {}
    set length [llength $statement]
    set k 3
    while {$k < $length} {
        if {[lindex $statement $k] ne "+"} {
            fail "DEF $path: cannot parse component \"[join $statement]\""
        }
        set key [lindex $statement [expr {$k + 1}]]
        switch -- $key {
            PLACED - FIXED - COVER {
                lassign [lrange $statement [expr {$k + 2}] [expr {$k + 6}]] open x y close orient
                if {$open ne "(" || $close ne ")" || ![string is double -strict $x]
                    || ![string is double -strict $y] || $orient eq "" || $orient eq "+"} {
                    fail "DEF $path: cannot parse the location of component $name in \"[join $statement]\""
                }
                set place [list $x $y $orient]
                incr k 7
            }
            UNPLACED {
                fail "DEF $path: component $name is UNPLACED"
            }
            default {
                incr k 2
                while {$k < $length && [lindex $statement $k] ne "+"} {
                    incr k
                }
            }
        }
    }
    if {![llength $place]} {
        fail "DEF $path: component $name has no PLACED or FIXED location"
    }
    return [list $name $master {*}$place]
}

# Read rows and placed components of a DEF
proc afra_taps::read_def {path} {
    if {![file isfile $path]} {
        fail "DEF $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set tokens [tokens $text]
    set count [llength $tokens]

    set design ""
    set units ""
    set die {}
    set rows {}
    set components {}
    set declared ""
    set section ""
    set i 0
    while {$i < $count} {
        if {[lindex $tokens $i] eq "END"} {
            set section ""
            incr i 2
            continue
        }
        set end [lsearch -exact -start $i $tokens ";"]
        if {$end < 0} {
            fail "DEF $path: statement \"[join [lrange $tokens $i [expr {$i + 6}]]]\" has no closing ;"
        }
        set statement [lrange $tokens $i [expr {$end - 1}]]
        set i [expr {$end + 1}]

        # Skip the statements of other sections
        # PROPERTYDEFINITIONS can hold statements that begin with ROW or
        # DESIGN, so only top-level statements are read.
        if {$section ne ""} {
            continue
        }
        set keyword [lindex $statement 0]
        if {$keyword in {PROPERTYDEFINITIONS VIAS NONDEFAULTRULES REGIONS PINS PINPROPERTIES
                BLOCKAGES SLOTS FILLS SPECIALNETS NETS SCANCHAINS GROUPS STYLES}} {
            set section $keyword
            continue
        }

        switch -- $keyword {
            DESIGN {
                set design [lindex $statement 1]
            }
            UNITS {
                lassign $statement - distance microns units
                if {$distance ne "DISTANCE" || $microns ne "MICRONS"
                    || ![string is double -strict $units] || $units <= 0} {
                    fail "DEF $path: cannot parse \"[join $statement]\""
                }
            }
            DIEAREA {
                set numbers [lsearch -all -inline -not -regexp [lrange $statement 1 end] {^[()]$}]
                if {[llength $numbers] < 4 || [llength $numbers] % 2} {
                    fail "DEF $path: cannot parse \"[join $statement]\""
                }
                foreach value $numbers {
                    number $value "DEF $path DIEAREA"
                }
                set die $numbers
            }
            ROW {
                lassign $statement - name site x y orient do across by down
                if {$name eq "" || $site eq "" || ![string is double -strict $x]
                    || ![string is double -strict $y] || $orient eq ""} {
                    fail "DEF $path: cannot parse \"[join $statement]\""
                }
                set sites 1
                set pitch 0
                if {$do eq "DO"} {
                    if {$by ne "BY" || ![string is integer -strict $across] || ![string is integer -strict $down]} {
                        fail "DEF $path: cannot parse \"[join $statement]\""
                    }
                    if {$down != 1} {
                        fail "DEF $path: ROW $name spans $down rows (BY $down), only BY 1 is supported"
                    }
                    set sites $across
                    if {[lindex $statement 10] eq "STEP"} {
                        set pitch [number [lindex $statement 11] "DEF $path ROW $name STEP"]
                    }
                    if {$sites > 1 && $pitch <= 0} {
                        fail "DEF $path: ROW $name has $sites sites but no STEP"
                    }
                } elseif {$do ne "" && $do ne "+"} {
                    fail "DEF $path: cannot parse \"[join $statement]\""
                }
                lappend rows [list $name $x $y $orient $sites $pitch]
            }
            COMPONENTS {
                if {$declared ne ""} {
                    fail "DEF $path: more than one COMPONENTS section"
                }
                set declared [lindex $statement 1]
                if {![string is integer -strict $declared]} {
                    fail "DEF $path: cannot parse \"[join $statement]\""
                }
                while 1 {
                    if {$i >= $count} {
                        fail "DEF $path: the COMPONENTS section has no END COMPONENTS"
                    }
                    if {[lindex $tokens $i] eq "END"} {
                        if {[lindex $tokens [expr {$i + 1}]] ne "COMPONENTS"} {
                            fail "DEF $path: the COMPONENTS section ends with END [lindex $tokens [expr {$i + 1}]]"
                        }
                        incr i 2
                        break
                    }
                    set end [lsearch -exact -start $i $tokens ";"]
                    if {$end < 0} {
                        fail "DEF $path: component \"[join [lrange $tokens $i [expr {$i + 8}]]]\" has no closing ;"
                    }
                    lappend components [component [lrange $tokens $i [expr {$end - 1}]] $path]
                    set i [expr {$end + 1}]
                }
            }
        }
    }

    # Require the statements the check depends on
    if {$units eq ""} {
        fail "DEF $path has no UNITS DISTANCE MICRONS statement"
    }
    if {![llength $die]} {
        fail "DEF $path has no DIEAREA"
    }
    if {![llength $rows]} {
        fail "DEF $path has no ROW"
    }
    if {$declared eq ""} {
        fail "DEF $path has no COMPONENTS section"
    }
    if {[llength $components] != $declared} {
        fail "DEF $path declares $declared components but lists [llength $components]"
    }
    if {![llength $components]} {
        fail "DEF $path places no components"
    }

    # Convert to microns
    set scale [expr {1.0 / $units}]
    set die_um {}
    foreach value $die {
        lappend die_um [snap [expr {$value * $scale}]]
    }
    set rows_um {}
    foreach row $rows {
        lassign $row name x y orient sites pitch
        lappend rows_um [list $name [snap [expr {$x * $scale}]] [snap [expr {$y * $scale}]] \
            $orient $sites [snap [expr {$pitch * $scale}]]]
    }
    set components_um {}
    foreach component $components {
        lassign $component name master x y orient
        lappend components_um [list $name $master [snap [expr {$x * $scale}]] [snap [expr {$y * $scale}]] $orient]
    }
    return [dict create design $design die $die_um rows $rows_um components $components_um]
}

# Merge rects that tile their bounding box exactly
proc afra_taps::merge {rects} {
    if {[llength $rects] < 2} {
        return $rects
    }
    lassign [lindex $rects 0] left bottom right top
    set area 0.0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
        set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
    }
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            if {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)} {
                return $rects
            }
        }
    }
    if {abs($area - ($right - $left) * ($top - $bottom)) < 1e-9} {
        return [list [list $left $bottom $right $top]]
    }
    return $rects
}

# Read wells, ties and box of a Magic layout
# A tie contact sits on its own tie diffusion, so nsubdiffcont and
# psubdiffcont count as tie area too.
proc afra_taps::read_mag {path} {
    if {![file isfile $path]} {
        fail "layout $path does not exist"
    }
    if {[catch {afra_check::read_mag $path} mag]} {
        fail "layout $path: $mag"
    }
    set found [dict get $mag rects]

    # Require both wells
    foreach layer {nwell pwell} {
        if {![dict exists $found $layer]} {
            fail "layout $path has no << $layer >> rects"
        }
    }
    lassign [dict get $mag bbox] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail "layout $path has an empty FIXED_BBOX"
    }

    set layout [dict create box [snap_rect [dict get $mag bbox]]]
    foreach {kind layers} {nwell nwell pwell pwell ntie {nsubdiff nsubdiffcont} ptie {psubdiff psubdiffcont}} {
        set list {}
        foreach layer $layers {
            if {[dict exists $found $layer]} {
                lappend list {*}[lmap rect [dict get $found $layer] {snap_rect $rect}]
            }
        }
        if {$kind in {ntie ptie}} {
            set list [merge $list]
        }
        dict set layout $kind $list
    }
    return $layout
}

proc afra_taps::snap_rect {rect} {
    return [lmap value $rect {snap $value}]
}

# Place a master rect by the component origin and orientation
proc afra_taps::transform {rect box orient x y} {
    lassign $box bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    lassign $rect x0 y0 x1 y1
    set u0 [expr {$x0 - $bx0}]
    set u1 [expr {$x1 - $bx0}]
    set v0 [expr {$y0 - $by0}]
    set v1 [expr {$y1 - $by0}]
    switch -- $orient {
        N {
            set placed [list $u0 $v0 $u1 $v1]
        }
        S {
            set placed [list [expr {$width - $u1}] [expr {$height - $v1}] [expr {$width - $u0}] [expr {$height - $v0}]]
        }
        FN {
            set placed [list [expr {$width - $u1}] $v0 [expr {$width - $u0}] $v1]
        }
        FS {
            set placed [list $u0 [expr {$height - $v1}] $u1 [expr {$height - $v0}]]
        }
        default {
            fail "orientation $orient is not supported, only N, S, FN and FS"
        }
    }
    lassign $placed p0 q0 p1 q1
    return [list [snap [expr {$x + $p0}]] [snap [expr {$y + $q0}]] [snap [expr {$x + $p1}]] [snap [expr {$y + $q1}]]]
}

proc afra_taps::clip {rect box} {
    lassign $rect x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    return [list [expr {max($x0, $bx0)}] [expr {max($y0, $by0)}] [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}]]
}

# Find the row that holds a component origin
proc afra_taps::row_of {rows name x y} {
    foreach row $rows {
        lassign $row row_name row_x row_y - sites pitch
        if {$y != $row_y || $x < $row_x} {
            continue
        }
        if {$x == $row_x || $x < $row_x + $sites * $pitch} {
            return $row_name
        }
    }
    fail [format "component %s at (%.3f, %.3f) lies on no ROW" $name $x $y]
}

# Place every component and group its wells by connected NWell
proc afra_taps::place {def magdir} {
    variable orients
    if {![file isdirectory $magdir]} {
        fail "layout directory $magdir does not exist"
    }
    set masters [dict create]
    set cells {}
    set nwells {}
    set ntie {}
    set ptie {}
    foreach component [dict get $def components] {
        lassign $component name master x y orient
        if {$orient ni $orients} {
            fail "component $name has orientation $orient, only [join $orients {, }] are supported"
        }
        if {![dict exists $masters $master]} {
            set path [file join $magdir $master.mag]
            if {![file isfile $path]} {
                fail "master $master of component $name has no layout $path"
            }
            dict set masters $master [read_mag $path]
        }
        set layout [dict get $masters $master]
        set box [dict get $layout box]
        set row [row_of [dict get $def rows] $name $x $y]
        set placed_box [transform $box $box $orient $x $y]

        # Transform wells and ties
        set first [llength $nwells]
        foreach rect [dict get $layout nwell] {
            lappend nwells [transform $rect $box $orient $x $y]
        }
        set pwells {}
        foreach rect [dict get $layout pwell] {
            lappend pwells [transform $rect $box $orient $x $y]
        }
        foreach rect [dict get $layout ntie] {
            lappend ntie [list $name [transform $rect $box $orient $x $y]]
        }
        foreach rect [dict get $layout ptie] {
            lappend ptie [transform $rect $box $orient $x $y]
        }
        lappend cells [dict create name $name row $row box $placed_box \
            nwells [list $first [llength $nwells]] pwells $pwells]
    }

    # Join NWell rects that overlap or share an edge
    set parents {}
    for {set i 0} {$i < [llength $nwells]} {incr i} {
        lappend parents $i
    }
    set order [lsort -real -index 0 -indices $nwells]
    set total [llength $order]
    for {set a 0} {$a < $total} {incr a} {
        set i [lindex $order $a]
        lassign [lindex $nwells $i] ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $total} {incr b} {
            set j [lindex $order $b]
            lassign [lindex $nwells $j] bx0 by0 bx1 by1
            if {$bx0 > $ax1} {
                break
            }
            set across [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set along [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {($across > 0 && $along >= 0) || ($across >= 0 && $along > 0)} {
                set root_i [find parents $i]
                set root_j [find parents $j]
                if {$root_i != $root_j} {
                    lset parents $root_i $root_j
                }
            }
        }
    }
    set regions {}
    for {set i 0} {$i < [llength $nwells]} {incr i} {
        lappend regions [find parents $i]
    }

    # Give each NWell tie to the NWell it lies in
    set region_ties [dict create]
    foreach tie $ntie {
        lassign $tie name rect
        lassign $rect tx0 ty0 tx1 ty1
        set found {}
        foreach well $nwells region $regions {
            lassign $well wx0 wy0 wx1 wy1
            if {min($tx1, $wx1) > max($tx0, $wx0) && min($ty1, $wy1) > max($ty0, $wy0) && $region ni $found} {
                lappend found $region
                dict lappend region_ties $region $rect
            }
        }
        if {![llength $found]} {
            fail "the NWell tie of component $name at [format_point $tx0 $ty0] lies in no NWell"
        }
    }

    return [dict create def $def cells $cells nwells $nwells regions $regions \
        region_ties $region_ties ptie $ptie ntie_count [llength $ntie]]
}

proc afra_taps::find {name i} {
    upvar 1 $name parents
    while {[lindex $parents $i] != $i} {
        set up [lindex $parents [lindex $parents $i]]
        lset parents $i $up
        set i $up
    }
    return $i
}

# Keep the ties that can be nearest to some point of a rect
# A tie whose nearest point is farther than another tie's farthest point
# is never the nearest one.
proc afra_taps::nearby {rect ties} {
    lassign $rect x0 y0 x1 y1
    set bound Inf
    set gaps {}
    foreach tie $ties {
        lassign $tie a0 b0 a1 b1
        set gap_x [expr {max(0.0, $a0 - $x1, $x0 - $a1)}]
        set gap_y [expr {max(0.0, $b0 - $y1, $y0 - $b1)}]
        set far_x [expr {max(abs($x0 - $a0), abs($x0 - $a1), abs($x1 - $a0), abs($x1 - $a1))}]
        set far_y [expr {max(abs($y0 - $b0), abs($y0 - $b1), abs($y1 - $b0), abs($y1 - $b1))}]
        set far [expr {$far_x * $far_x + $far_y * $far_y}]
        if {$far < $bound} {
            set bound $far
        }
        lappend gaps [expr {$gap_x * $gap_x + $gap_y * $gap_y}]
    }
    set kept {}
    foreach tie $ties gap $gaps {
        if {$gap <= $bound} {
            lappend kept {*}$tie
        }
    }
    return $kept
}

# Find the farthest point of a column from its nearest tie
# The worst height is an end of the column or a height where a tie below
# and a tie above are equally far. Returns the squared distance and the
# height.
proc afra_taps::column {x y0 y1 ties} {
    set near {}
    set bound Inf
    foreach {a0 b0 a1 b1} $ties {
        if {$x < $a0} {
            set dx [expr {$a0 - $x}]
        } elseif {$x > $a1} {
            set dx [expr {$x - $a1}]
        } else {
            set dx 0.0
        }
        set dx2 [expr {$dx * $dx}]
        set low [expr {$y0 < $b0 ? $b0 - $y0 : ($y0 > $b1 ? $y0 - $b1 : 0.0)}]
        set high [expr {$y1 < $b0 ? $b0 - $y1 : ($y1 > $b1 ? $y1 - $b1 : 0.0)}]
        set far [expr {$dx2 + max($low * $low, $high * $high)}]
        if {$far < $bound} {
            set bound $far
        }
        lappend near $dx2 $b0 $b1
    }

    # Drop ties that are never nearest in this column
    set kept {}
    foreach {dx2 b0 b1} $near {
        if {$dx2 <= $bound} {
            lappend kept $dx2 $b0 $b1
        }
    }

    # Collect candidate heights
    set heights [list $y0 $y1]
    foreach {dx_below - top} $kept {
        foreach {dx_above bottom -} $kept {
            if {$bottom > $top} {
                set y [expr {($dx_above + $bottom * $bottom - $dx_below - $top * $top) / (2.0 * ($bottom - $top))}]
                if {$y > $y0 && $y < $y1} {
                    lappend heights $y
                }
            }
        }
    }

    set worst -1.0
    set at $y0
    foreach y $heights {
        set nearest Inf
        foreach {dx2 b0 b1} $kept {
            set dy [expr {$y < $b0 ? $b0 - $y : ($y > $b1 ? $y - $b1 : 0.0)}]
            set d2 [expr {$dx2 + $dy * $dy}]
            if {$d2 < $nearest} {
                set nearest $d2
            }
        }
        if {$nearest > $worst} {
            set worst $nearest
            set at $y
        }
    }
    return [list $worst $at]
}

# Find the worst point of a set of well rects of one row and kind
# Every rect is sampled at a pitch of at most one step. Returns the worst
# {distance x y} and every point past the limit.
proc afra_taps::scan {pieces limit} {
    variable step
    set state [dict create best {-1.0 0 0} hits {} limit $limit]
    foreach piece $pieces {
        lassign $piece x0 y0 x1 y1 ties
        if {![llength $ties]} {
            dict lappend state hits [list $x0 $x1 Inf $x0 $y0]
            if {[lindex [dict get $state best] 0] != Inf} {
                dict set state best [list Inf $x0 $y0]
            }
            continue
        }
        set kept [nearby [list $x0 $y0 $x1 $y1] $ties]
        set count [expr {max(1, int(ceil(($x1 - $x0) / $step - 1e-9)))}]
        set item [list $x0 $x1 $y0 $y1 $kept $count]
        for {set k 0} {$k <= $count} {incr k} {
            sample state $item $k
        }
    }
    return [list [dict get $state best] [dict get $state hits]]
}

# Sample one column of a rect and record it
proc afra_taps::sample {name item k} {
    upvar 1 $name state
    lassign $item x0 x1 y0 y1 kept count
    set x [expr {$k == $count ? $x1 : $x0 + ($x1 - $x0) * $k / $count}]
    lassign [column $x $y0 $y1 $kept] d2 y
    set d [expr {sqrt($d2)}]
    if {$d > [lindex [dict get $state best] 0]} {
        dict set state best [list $d $x $y]
    }
    if {$d > [dict get $state limit]} {
        dict lappend state hits [list $x $x $d $x $y]
    }
    return $d
}

# Merge points past the limit into stretches along x
proc afra_taps::stretches {hits} {
    variable step
    set joined {}
    set current {}
    foreach hit [lsort -real -index 0 $hits] {
        lassign $hit x0 x1 d x y
        if {[llength $current] && $x0 <= [lindex $current 1] + $step * 1.001} {
            lassign $current c0 c1 cd cx cy
            if {$d > $cd} {
                set current [list $c0 [expr {max($c1, $x1)}] $d $x $y]
            } else {
                set current [list $c0 [expr {max($c1, $x1)}] $cd $cx $cy]
            }
        } else {
            if {[llength $current]} {
                lappend joined $current
            }
            set current $hit
        }
    }
    if {[llength $current]} {
        lappend joined $current
    }
    return $joined
}

# Check every row and return the worst point and the stretches past the limit
proc afra_taps::worst {block {limit 20}} {
    set def [dict get $block def]
    set region_ties [dict get $block region_ties]
    set ptie [dict get $block ptie]
    set nwells [dict get $block nwells]
    set regions [dict get $block regions]

    # Gather well rects by row and kind
    set pieces [dict create]
    foreach cell [dict get $block cells] {
        set row [dict get $cell row]
        set box [dict get $cell box]
        lassign [dict get $cell nwells] first last
        for {set i $first} {$i < $last} {incr i} {
            lassign [clip [lindex $nwells $i] $box] x0 y0 x1 y1
            if {$x1 <= $x0 || $y1 <= $y0} {
                continue
            }
            set region [lindex $regions $i]
            set ties [expr {[dict exists $region_ties $region] ? [dict get $region_ties $region] : {}}]
            dict lappend pieces [list $row nwell] [list $x0 $y0 $x1 $y1 $ties]
        }
        foreach rect [dict get $cell pwells] {
            lassign [clip $rect $box] x0 y0 x1 y1
            if {$x1 <= $x0 || $y1 <= $y0} {
                continue
            }
            # The p-substrate is one region, so every substrate tie serves
            # every pwell point.
            dict lappend pieces [list $row substrate] [list $x0 $y0 $x1 $y1 $ptie]
        }
    }

    set rows {}
    set worst {-1.0 0 0 {} {}}
    set failures {}
    foreach row [dict get $def rows] {
        set name [lindex $row 0]
        set line $name
        set result [dict create name $name]
        foreach kind {nwell substrate} {
            if {![dict exists $pieces [list $name $kind]]} {
                dict set result $kind {}
                continue
            }
            lassign [scan [dict get $pieces [list $name $kind]] $limit] best hits
            lassign $best d x y
            dict set result $kind $best
            append line " $kind [format_um $d] at [format_point $x $y]"
            if {$d > [lindex $worst 0]} {
                set worst [list $d $x $y $name $kind]
            }
            foreach stretch [stretches $hits] {
                lappend failures [list $name $kind {*}$stretch]
            }
        }
        if {[dict get $result nwell] eq "" && [dict get $result substrate] eq ""} {
            append line " holds no cells"
        }
        say $line
        lappend rows $result
    }
    return [dict create rows $rows worst $worst failures $failures limit $limit \
        ties [expr {[dict get $block ntie_count] + [llength $ptie]}]]
}

# Write the verdict line and return the exit code
proc afra_taps::verdict {result} {
    lassign [dict get $result worst] d x y row kind
    set limit [dict get $result limit]
    set failures [dict get $result failures]
    if {$row eq ""} {
        fail "no well points to check"
    }
    if {![llength $failures] && [dict get $result ties] > 0 && $d <= $limit} {
        say "TAPS PASS worst [format_um $d] at [format_point $x $y] in $row"
        return 0
    }
    set line "TAPS FAIL"
    if {[dict get $result ties] == 0} {
        append line " the block has no well ties,"
    }
    append line " worst [format_um $d] at [format_point $x $y] in $row ($kind),"
    set count [llength $failures]
    append line " $count [expr {$count == 1 ? {stretch} : {stretches}}] past $limit um:"
    set named {}
    foreach failure [lrange $failures 0 4] {
        lassign $failure row kind x0 x1 d x y
        lappend named "$row $kind [format_um $d] at [format_point $x $y]"
    }
    append line " [join $named {, }]"
    if {$count > 5} {
        append line " and [expr {$count - 5}] more"
    }
    say $line
    return 1
}

proc afra_taps::check {def_path magdir {limit 20}} {
    set def [read_def $def_path]
    set block [place $def $magdir]
    say [format "check_taps: %s, %d components, %d rows, %d ties, limit %s um" \
        [dict get $def design] [llength [dict get $def components]] [llength [dict get $def rows]] \
        [expr {[dict get $block ntie_count] + [llength [dict get $block ptie]]}] $limit]
    return [worst $block $limit]
}

proc afra_taps::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts stderr "usage: tclsh check_taps.tcl DEF MAGDIR \[LIMIT_UM\]"
        return 2
    }
    lassign $arguments def_path magdir limit
    if {$limit eq ""} {
        set limit 20
    }
    if {![string is double -strict $limit] || $limit <= 0} {
        puts stderr "TAPS ERROR the limit must be a positive number of microns, not \"$limit\""
        return 2
    }
    if {[catch {verdict [check $def_path $magdir $limit]} code options]} {
        if {[dict get $options -errorcode] eq {AFRA TAPS}} {
            puts stderr "TAPS ERROR $code"
        } else {
            puts stderr "TAPS ERROR internal failure: [dict get $options -errorinfo]"
        }
        return 2
    }
    return $code
}

if {[info script] eq $::argv0} {
    exit [afra_taps::main $argv]
}
