# AFRA cell template

namespace eval afra {
    variable height   3.36
    variable site     0.48
    variable pitch    0.42
    variable rail     0.30
    variable well_y   1.74
    variable well_top 3.67
    variable gate_l   0.13

    # planned device bands, gate over Activ
    variable nband {0.27 1.43}
    variable pband {2.05 3.09}

    # half spacing rules kept from the cell edges
    variable edge_y {active 0.105 poly 0.09 metal2 0.105}
    variable edge_x {active 0.105 poly 0.09 cont 0.09 metal1 0.09 metal2 0.105}

    # Via1 landing pad on Metal1, from the kit's technology LEF
    variable pad_x 0.145
    variable pad_y 0.105
    variable pin_tracks {2 3 4 5 6}

    variable cell  ""
    variable lef_class CORE
    variable cell_sites 0
    variable width 0.0
    variable pins  {}
}

# Report a template breach with the cell name in front
proc afra::refuse {message} {
    variable cell
    return -code error -errorcode AFRA "afra: $cell: $message"
}

proc afra::um {value} {
    return [format %.3f $value]
}

proc afra::paint_box {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# Start a cell of the given width in sites
proc afra::begin {name sites {lef_class CORE}} {
    variable cell; variable width; variable site; variable height
    variable rail; variable well_y; variable well_top; variable pins
    variable cell_sites
    set afra::lef_class $lef_class

    if {![string is integer -strict $sites] || $sites < 1} {
        return -code error "afra: $name: width must be a whole number of sites, not '$sites'"
    }
    set cell $name
    set cell_sites $sites
    set width [expr {$sites * $site}]
    set pins {}

    load $name -silent
    select top cell
    erase *
    property FIXED_BBOX {}

    # draw rails across the full width
    paint_box metal1 0 [expr {-$rail/2}] $width [expr {$rail/2}]
    paint_box metal1 0 [expr {$height - $rail/2}] $width [expr {$height + $rail/2}]
    label_port VSS metal1 0 [expr {-$rail/2}] $width [expr {$rail/2}] ground
    label_port VDD metal1 0 [expr {$height - $rail/2}] $width [expr {$height + $rail/2}] power

    # draw the well bands across the full width
    paint_box nwell 0 $well_y $width $well_top
    paint_box pwell 0 0 $width $well_y
}

# Label wells for cells without ties; the row joins them through afra_tap
proc afra::well_labels {} {
    variable width; variable well_y; variable height
    label_port VDD nwell 0 $well_y $width $height power
    label_port VSS pwell 0 0 $width $well_y ground
}

# Name an inner net, so that a bench can reach it in a faulty layout too
proc afra::node_label {name layer x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
}

proc afra::label_port {name layer x1 y1 x2 y2 {use signal}} {
    variable pins
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name c $layer
    select area label
    set index [lsearch -exact $pins $name]
    if {$index < 0} {
        lappend pins $name
        set index [expr {[llength $pins] - 1}]
    }
    port make [expr {$index + 1}]
    if {$use eq "power" || $use eq "ground"} {
        port use $use
        port class inout
    } elseif {$name eq "Z" || $name eq "HI" || $name eq "LO"} {
        port use signal
        port class output
    } else {
        port use signal
        port class input
    }
    select clear
}

# Check a shape against the cell edges for its layer group
proc afra::check_edges {group x1 y1 x2 y2} {
    variable width; variable height; variable edge_x; variable edge_y
    set eps 0.0005
    if {[dict exists $edge_x $group]} {
        set keep [dict get $edge_x $group]
        if {$x1 < $keep - $eps || $x2 > $width - $keep + $eps} {
            refuse "$group from x = $x1 to $x2 comes closer than $keep um to a side edge of a [um $width] um cell"
        }
    }
    if {[dict exists $edge_y $group]} {
        set keep [dict get $edge_y $group]
        if {$y1 < $keep - $eps || $y2 > $height - $keep + $eps} {
            refuse "$group from y = $y1 to $y2 comes closer than $keep um to the top or bottom edge"
        }
    }
}

proc afra::check_order {x1 y1 x2 y2} {
    if {!($x1 < $x2 && $y1 < $y2)} {
        refuse "empty rectangle $x1 $y1 $x2 $y2"
    }
}

proc afra::check_band {kind band y1 y2} {
    lassign $band low high
    if {$y1 < $low - 0.0005 || $y2 > $high + 0.0005} {
        refuse "$kind diffusion from y = $y1 to $y2 leaves the $kind band $low to $high"
    }
}

# Diffusion of an NMOS or PMOS row
proc afra::diff {type x1 y1 x2 y2} {
    variable nband; variable pband; variable well_y
    check_order $x1 $y1 $x2 $y2
    check_edges active $x1 $y1 $x2 $y2
    switch -- $type {
        n {
            check_band NMOS $nband $y1 $y2
            paint_box ndiff $x1 $y1 $x2 $y2
        }
        p {
            check_band PMOS $pband $y1 $y2
            # pSD grows 0.18 past P+ Activ, so keep it inside the cell
            # or it notches against a neighbour's band
            variable width
            if {$x1 < 0.18 - 0.0005 || $x2 > $width - 0.18 + 0.0005} {
                refuse "PMOS diffusion from x = $x1 to $x2 comes closer than 0.18 um to a side edge"
            }
            paint_box pdiff $x1 $y1 $x2 $y2
        }
        default {
            refuse "diffusion type must be n or p, not '$type'"
        }
    }
}

# Well or substrate tie, kept NW.e and NW.f clear of the well edge and the sides
proc afra::tie {type x1 y1 x2 y2} {
    variable width; variable well_y
    check_order $x1 $y1 $x2 $y2
    check_edges active $x1 $y1 $x2 $y2
    set eps 0.0005
    if {$x1 < 0.24 - $eps || $x2 > $width - 0.24 + $eps} {
        refuse "$type tie from x = $x1 to $x2 is closer than 0.24 um to a side"
    }
    switch -- $type {
        ptap {
            if {$y2 > $well_y - 0.24 + $eps} {
                refuse "substrate tie reaches y = $y2, closer than 0.24 um to the NWell"
            }
        }
        ntap {
            if {$y1 < $well_y + 0.24 - $eps} {
                refuse "NWell tie starts at y = $y1, closer than 0.24 um to the NWell edge"
            }
        }
        default {
            refuse "tie type must be ptap or ntap, not '$type'"
        }
    }
    # Magic's ptap and ntap are the isolated kinds and draw SUBCUT and
    # nBuLay; plain ties are its substrate diffusions
    paint_box [dict get {ptap psd ntap nsd} $type] $x1 $y1 $x2 $y2
}

# Gate poly; a column crossing a diffusion makes the transistor
proc afra::poly {x1 y1 x2 y2} {
    check_order $x1 $y1 $x2 $y2
    check_edges poly $x1 $y1 $x2 $y2
    paint_box poly $x1 $y1 $x2 $y2
}

# Vertical gate of length L centred on x
proc afra::gate {x y1 y2} {
    variable gate_l
    poly [expr {$x - $gate_l/2}] $y1 [expr {$x + $gate_l/2}] $y2
}

# Column of diffusion contacts centred on x, with Metal1 end caps along
# y, or along x where a wire must pass just above or below
proc afra::dcont {type x y1 y2 {caps y}} {
    set x1 [expr {$x - 0.08}]
    set x2 [expr {$x + 0.08}]
    check_order $x1 $y1 $x2 $y2
    check_edges cont $x1 $y1 $x2 $y2
    switch -- $type {
        n {set layer ndiffc}
        p {set layer pdiffc}
        ptap {set layer psc}
        ntap {set layer nsc}
        default {refuse "contact type must be n, p, ptap or ntap, not '$type'"}
    }
    switch -- $caps {
        y {set box [list $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]]}
        x {set box [list [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2]}
        default {refuse "contact end caps run along x or y, not '$caps'"}
    }
    paint_box $layer $x1 $y1 $x2 $y2
    m1 {*}$box
}

# Poly contact centred on (x, y) with its poly pad and a Metal1 bar along x
proc afra::pcont {x y {bar x}} {
    set x1 [expr {$x - 0.08}]
    set y1 [expr {$y - 0.08}]
    set x2 [expr {$x + 0.08}]
    set y2 [expr {$y + 0.08}]
    check_edges cont $x1 $y1 $x2 $y2
    poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_box polycont $x1 $y1 $x2 $y2
    if {$bar eq "x"} {
        m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    } else {
        m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
}

proc afra::m1 {x1 y1 x2 y2} {
    check_order $x1 $y1 $x2 $y2
    check_edges metal1 $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
}

# Internal Metal2 strap; Magic's lef write makes it an OBS, and the
# template test keeps every pin reachable past it
proc afra::m2 {x1 y1 x2 y2} {
    check_order $x1 $y1 $x2 $y2
    check_edges metal2 $x1 $y1 $x2 $y2
    paint_box metal2 $x1 $y1 $x2 $y2
}

# Via1 centred on (x, y) with the pads of the kit's Via1_XX, long along
# x, or of its Via1_YY, long along y
proc afra::via1 {x y {long x}} {
    switch -- $long {
        x {set ax 0.145; set ay 0.105; set bx 0.145; set by 0.10}
        y {set ax 0.105; set ay 0.145; set bx 0.10; set by 0.145}
        default {refuse "Via1 pads run along x or y, not '$long'"}
    }
    m1 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    m2 [expr {$x - $bx}] [expr {$y - $by}] [expr {$x + $bx}] [expr {$y + $by}]
    paint_box via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Tie a contact column to a rail with a Metal1 strap
proc afra::to_rail {rail x y} {
    variable height
    if {$rail eq "VSS"} {
        m1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] $y
    } else {
        m1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $height
    }
}

# Output inverter of a static gate at the left edge.  Its gate takes X
# from a contact column at x = 1.35, and Z runs back under that column
# to the gate of the hold devices at x = 1.605.
proc afra::static_output {} {
    diff n 0.18 0.34 0.99 1.08
    diff p 0.18 2.05 0.99 3.09
    gate 0.585 0.16 3.27

    # tie the sources to the rails
    dcont n 0.84 0.41 1.01
    to_rail VSS 0.84 0.41
    dcont p 0.84 2.20 2.98
    to_rail VDD 0.84 2.98

    # strap the drains
    dcont n 0.33 0.41 1.01
    dcont p 0.33 2.12 2.98
    m1 0.25 0.36 0.41 3.03

    # take X under the Z strap
    poly 0.585 1.255 1.21 1.385
    pcont 1.21 1.32
    node_label X metal1 1.21 1.32

    # feed Z back under the X column
    poly 0.99 1.735 1.605 1.865
    pcont 0.99 1.80 y
    m1 0.25 1.72 0.99 1.88
    pin Z 0.25 1.52 0.625 1.88
}

# Output inverter and keeper of a semi-static gate at the left edge.  The
# keeper's 2 um gate spans both rows at x = 1.06 to 3.06, its 0.15 um
# channels run along the top of the NMOS row and the bottom of the PMOS
# row, and both drains meet node X on a column at x = 3.28, where the
# set and reset networks begin.  X runs back to the inverter gate and Z
# forward to the keeper gate across the channel.
proc afra::semistatic_output {} {
    # inverter and keeper strip in each row
    diff n 0.18 0.34 0.99 1.08
    diff n 0.99 0.93 3.13 1.08
    diff p 0.18 2.05 0.99 3.09
    diff p 0.99 2.05 3.13 2.20

    # output inverter gate and the 2 um keeper gate
    gate 0.585 0.16 3.27
    poly 1.06 0.75 3.06 2.38

    # join the Z drains
    dcont n 0.33 0.41 1.01
    dcont p 0.33 2.12 2.98
    m1 0.25 0.36 0.41 3.03

    # tie the shared inverter and keeper sources to the rails
    dcont n 0.84 0.41 0.81
    to_rail VSS 0.84 0.41
    dcont p 0.84 2.50 2.98
    to_rail VDD 0.84 2.98

    # run node X up the keeper drains and back to the inverter gate
    dcont n 3.28 0.65 1.01
    dcont p 3.28 2.15 2.52
    m1 3.20 0.60 3.36 2.57
    node_label X metal1 3.28 1.30
    pcont 0.67 1.30 y
    m1 0.59 1.22 3.36 1.38

    # feed Z back to the keeper gate
    pcont 1.35 1.80
    m1 0.25 1.72 1.48 1.88
    pin Z 0.25 1.72 0.625 2.205
}

# Does a pin rectangle hold a Via1 pad on a Metal2 column and a free track?
proc afra::access_points {x1 y1 x2 y2 sites} {
    variable site; variable pitch; variable pad_x; variable pad_y; variable pin_tracks
    set points {}
    set eps 0.0005
    for {set k 1} {$k < $sites} {incr k} {
        set x [expr {$k * $site}]
        foreach t $pin_tracks {
            set y [expr {$t * $pitch}]
            if {$x - $pad_x >= $x1 - $eps && $x + $pad_x <= $x2 + $eps &&
                $y - $pad_y >= $y1 - $eps && $y + $pad_y <= $y2 + $eps} {
                lappend points [list [um $x] [um $y]]
            }
        }
    }
    return $points
}

# Signal pin on Metal1; it must offer a Via1 access point
proc afra::pin {name x1 y1 x2 y2} {
    variable cell_sites
    check_order $x1 $y1 $x2 $y2
    if {![llength [access_points $x1 $y1 $x2 $y2 $cell_sites]]} {
        refuse "pin $name ($x1 $y1 $x2 $y2) covers no Via1 pad at x = 0.48k, k = 1 to [expr {$cell_sites - 1}], on Metal1 tracks 2 to 6"
    }
    m1 $x1 $y1 $x2 $y2
    label_port $name metal1 $x1 $y1 $x2 $y2
}

# Fix the outline and bands, then save the layout and its LEF
proc afra::finish {{psd {}}} {
    variable cell; variable width; variable height; variable well_y; variable lef_class
    if {![llength $psd]} {
        set psd [list 0 $well_y $width $height]
    }

    select top cell
    property FIXED_BBOX "0 0 [um $width] [um $height]"
    property MASKHINTS_PSD [join [lmap v $psd {um $v}]]
    property LEFsite afra_site
    property LEFclass $lef_class
    property LEFsymmetry "X Y"

    file mkdir build/mag build/lef
    set top [pwd]
    cd build/mag
    save $cell
    lef write ../lef/$cell.lef
    cd $top
    write_mask_hints build/mag/$cell.mag PSD $psd
    mark_generated build/lef/$cell.lef "# Generated by cells/$cell/$cell.tcl with Magic's lef write; do not edit"
}

proc afra::mark_generated {path note} {
    set in [open $path r]
    set text [read $in]
    close $in
    set out [open $path w]
    puts $out $note
    puts -nonewline $out $text
    close $out
}

# Magic 8.3.629 saves a mask-hint property with an empty value, so the
# pSD band would vanish when the .mag is read again.  Write the value
# into the saved file in its own units.
proc afra::write_mask_hints {path layer rects} {
    set in [open $path r]
    set text [read $in]
    close $in
    set scale 1.0
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> num den]} {
        set scale [expr {double($den) / $num}]
    }
    set values [lmap v $rects {expr {round($v * 100 * $scale)}}]
    set line "string MASKHINTS_$layer [join $values]"
    set count [regsub -line "^string MASKHINTS_$layer.*\$" $text $line text]
    if {$count != 1} {
        refuse "no MASKHINTS_$layer line in $path to mend"
    }
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}
