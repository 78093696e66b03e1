# Magic side of the cell builder

set name $env(AFRA_CELL)
set script cells/$name/$name.tcl
if {[catch {source $script} message]} {
    puts stderr "afra: $script: $message"
    exit 1
}
if {![file exists build/mag/$name.mag]} {
    puts stderr "afra: $script ran but wrote no build/mag/$name.mag"
    exit 1
}
quit -noprompt
