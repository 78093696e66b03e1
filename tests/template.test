# Template tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech check_template.tcl]
set cases [file join $root tests cases]

# Write a variant of a case file with one substitution
proc variant {source from to} {
    set text [afra_check::slurp $source]
    if {[string first $from $text] < 0} {
        error "'$from' is not in $source"
    }
    set path [makeFile {} [file tail $source].[incr ::variants]]
    set out [open $path w]
    puts -nonewline $out [string map [list $from $to] $text]
    close $out
    return $path
}
set variants 0

set mag [file join $cases template_cell.mag]
set lef [file join $cases template_cell.lef]

# measure every built cell
foreach cell [afra_check::library_cells [file join $root signoff afra.toml]] {
    test built-$cell "$cell keeps to the template" -body {
        afra_check::problems [file join $root build mag $cell.mag] [file join $root build lef $cell.lef]
    } -result {}
}

# fillers hold rails and wells only, with the wells over their whole width
foreach cell {afra_fill_1 afra_fill_2} {
    test filler-$cell "$cell holds only rails and wells and is a CORE SPACER" -body {
        set layout [afra_check::read_mag [file join $root build mag $cell.mag]]
        set rects [dict get $layout rects]
        set width [lindex [dict get $layout bbox] 2]
        set abstract [afra_check::read_lef [file join $root build lef $cell.lef]]
        list [lsort [dict keys $rects]] \
            [afra_check::covered [list 0 1.74 $width 3.36] [dict get $rects nwell]] \
            [afra_check::covered [list 0 0 $width 1.74] [dict get $rects pwell]] \
            [afra_check::covered [list 0 1.74 $width 3.36] [dict get $layout psd]] \
            [dict get $abstract class]
    } -result {{checkpaint metal1 nwell pwell} 1 1 1 {CORE SPACER}}
}

# the measurements themselves, at and just past each limit
test case-clean "the base case meets the template" -body {
    afra_check::problems $mag $lef
} -result {}

test gate-past-top "a gate ending 0.085 um from the top fails" -body {
    afra_check::problems [variant $mag "rect 131 618 157 654" "rect 131 618 157 655"] $lef
} -result {{GatPoly comes 0.085 um from the top edge, under 0.09}}

test gate-past-bottom "a gate ending 0.085 um from the bottom fails" -body {
    afra_check::problems [variant $mag "rect 131 26 157 62" "rect 131 17 157 62"] $lef
} -result {{GatPoly comes 0.085 um from the bottom edge, under 0.09}}

test activ-at-limit "Activ 0.105 um from the bottom passes" -body {
    afra_check::problems [variant $mag "rect 63 62 131 210" "rect 63 21 131 210"] $lef
} -result {}

test activ-past-bottom "Activ 0.1 um from the bottom fails" -body {
    afra_check::problems [variant $mag "rect 63 62 131 210" "rect 63 20 131 210"] $lef
} -result {{Activ comes 0.100 um from the bottom edge, under 0.105}}

test activ-past-top "Activ 0.1 um from the top fails" -body {
    afra_check::problems [variant $mag "rect 157 410 225 618" "rect 157 410 225 652"] $lef
} -result {{Activ comes 0.100 um from the top edge, under 0.105}}

test nwell-short "NWell stopping 0.005 um short of the left edge fails" -body {
    afra_check::problems [variant $mag "rect 0 348 288 734" "rect 1 348 288 734"] $lef
} -result {{NWell does not span x = 0 to 1.440}}

test nwell-pieces "NWell in two abutting pieces spans the cell" -body {
    afra_check::problems [variant $mag "rect 0 348 288 734" "rect 0 348 100 734\nrect 100 348 288 734"] $lef
} -result {}

test psd-short "pSD stopping 0.005 um short of the right edge fails" -body {
    afra_check::problems [variant $mag "MASKHINTS_PSD 0 348 288 672" "MASKHINTS_PSD 0 348 287 672"] $lef
} -result {{pSD does not span x = 0 to 1.440}}

test psd-missing "a cell with no pSD band fails" -body {
    afra_check::problems [variant $mag "string MASKHINTS_PSD 0 348 288 672\n" ""] $lef
} -result {{pSD does not span x = 0 to 1.440}}

test pin-at-limit "a pin exactly holding the Via1 pad passes" -body {
    afra_check::problems $mag [variant $lef "RECT 0.335 1.500 0.625 1.860" "RECT 0.335 1.575 0.625 1.785"]
} -result {}

test pin-off-track "a pin 0.005 um short of the pad fails" -body {
    afra_check::problems $mag [variant $lef "RECT 0.335 1.500 0.625 1.860" "RECT 0.335 1.580 0.625 1.860"]
} -result {{pin A offers no Via1 access point on a Metal2 column and Metal1 tracks 2 to 6}}

test pin-off-column "a pin 0.005 um off the Metal2 column fails" -body {
    afra_check::problems $mag [variant $lef "RECT 0.335 1.500 0.625 1.860" "RECT 0.340 1.500 0.630 1.860"]
} -result {{pin A offers no Via1 access point on a Metal2 column and Metal1 tracks 2 to 6}}

test pin-on-track1 "a pin on track 1 only fails" -body {
    afra_check::problems $mag [variant $lef "RECT 0.335 1.500 0.625 1.860" "RECT 0.335 0.300 0.625 0.540"]
} -result {{pin A offers no Via1 access point on a Metal2 column and Metal1 tracks 2 to 6}}

test pin-on-edge "a pin on the cell edge column only fails" -body {
    afra_check::problems $mag [variant $lef "RECT 0.335 1.500 0.625 1.860" "RECT -0.145 1.500 0.145 1.860"]
} -result {{pin A offers no Via1 access point on a Metal2 column and Metal1 tracks 2 to 6}}

test pin-two-rects "a pad covered by two touching rectangles passes" -body {
    afra_check::problems $mag [variant $lef "RECT 0.335 1.500 0.625 1.860 ;" "RECT 0.335 1.500 0.480 1.860 ;\n        RECT 0.480 1.500 0.625 1.860 ;"]
} -result {}

# Metal2 obstructions against pin A's one access point, whose Via1_XX
# pad covers x = 0.335 to 0.625 and y = 1.58 to 1.78 on Metal2
proc with_obs {args} {
    set rects [join [lmap r $args {format "        RECT %s ;" $r}] \n]
    return [variant $::lef "END template_cell" "  OBS\n      LAYER Metal2 ;\n$rects\n  END\nEND template_cell"]
}

test obs-above-at-limit "Metal2 0.21 um above the pad leaves the way down" -body {
    afra_check::problems $mag [with_obs "0.280 1.990 0.580 2.190"]
} -result {}

test obs-below-at-limit "Metal2 0.21 um below the pad leaves the way up" -body {
    afra_check::problems $mag [with_obs "0.280 1.170 0.580 1.370"]
} -result {}

test obs-above-past "Metal2 0.205 um above the pad fails" -body {
    afra_check::problems $mag [with_obs "0.280 1.985 0.580 2.185"]
} -result {{pin A offers Via1 access points only where the cell's Metal2 blocks the column}}

test obs-both-ways "Metal2 above and below the pad, each 0.21 um off, fails" -body {
    afra_check::problems $mag [with_obs "0.280 1.990 0.580 2.190" "0.280 1.170 0.580 1.370"]
} -result {{pin A offers Via1 access points only where the cell's Metal2 blocks the column}}

test obs-beside-at-limit "Metal2 0.21 um beside the pad passes" -body {
    afra_check::problems $mag [with_obs "-0.075 1.000 0.125 3.000"]
} -result {}

test obs-beside-past "Metal2 0.205 um beside the pad fails" -body {
    afra_check::problems $mag [with_obs "-0.070 1.000 0.130 3.000"]
} -result {{pin A offers Via1 access points only where the cell's Metal2 blocks the column}}

test obs-corner "Metal2 0.212 um from the pad's corner leaves the way down" -body {
    afra_check::problems $mag [with_obs "0.775 1.930 0.975 2.130"]
} -result {}

test obs-corner-past "Metal2 0.198 um from the pad's corner fails" -body {
    afra_check::problems $mag [with_obs "0.765 1.920 0.965 2.120"]
} -result {{pin A offers Via1 access points only where the cell's Metal2 blocks the column}}

test obs-metal1 "an obstruction on Metal1 leaves the Metal2 column free" -body {
    afra_check::problems $mag [variant $lef "END template_cell" "  OBS\n      LAYER Metal1 ;\n        RECT 0.200 1.990 0.760 2.190 ;\n  END\nEND template_cell"]
} -result {}

# garbled and missing inputs
test mag-missing "a missing layout fails with a clear error" -body {
    afra_check::problems [file join $cases no_such_cell.mag] $lef
} -returnCodes error -match glob -result {*no_such_cell.mag does not exist}

test mag-garbled "an unreadable layout line fails with a clear error" -body {
    afra_check::problems [variant $mag "rect 63 62 131 210" "rect 63 62 131"] $lef
} -returnCodes error -match glob -result {*cannot read 'rect 63 62 131'}

test mag-cut "a layout cut short fails with a clear error" -body {
    afra_check::problems [variant $mag "<< end >>" ""] $lef
} -returnCodes error -match glob -result {*ends without '<< end >>'}

test lef-garbled "an unreadable pin rectangle fails with a clear error" -body {
    afra_check::problems $mag [variant $lef "RECT 0.815 1.155 1.105 2.205 ;" "RECT 0.815 x 1.105 2.205 ;"]
} -returnCodes error -match glob -result {*cannot read 'RECT 0.815 x 1.105 2.205 ;'}

test obs-garbled "an unreadable obstruction fails with a clear error" -body {
    afra_check::problems $mag [with_obs "0.200 x 0.760 2.190"]
} -returnCodes error -match glob -result {*cannot read 'RECT 0.200 x 0.760 2.190 ;'}

test obs-unknown-line "an unknown line among the obstructions fails with a clear error" -body {
    afra_check::problems $mag [variant $lef "END template_cell" "  OBS\n      LAYER Metal2 ;\n        POLYGON 0 0 1 1 ;\n  END\nEND template_cell"]
} -returnCodes error -match glob -result {*cannot read 'POLYGON 0 0 1 1 ;' in OBS}

test obs-cut "obstructions cut off before their END fail with a clear error" -body {
    afra_check::problems $mag [variant $lef "END template_cell\nEND LIBRARY" "  OBS\n      LAYER Metal2 ;\n        RECT 0.280 1.990 0.580 2.190 ;"]
} -returnCodes error -match glob -result {*OBS has no END}

test lef-missing "a missing LEF fails with a clear error" -body {
    afra_check::problems $mag [file join $cases no_such_cell.lef]
} -returnCodes error -match glob -result {*no_such_cell.lef does not exist}

cleanupTests
