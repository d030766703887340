# GDS of cell $CELL from its Magic layout ($MAG, else cells/CELL/CELL.mag) into $GDS.

set script [file tail [info script]]
source [file join [file dirname [info script]] cell.tcl]

require_environment {CELL GDS}
set cell $::env(CELL)
set gds_path [file normalize $::env(GDS)]
set mag_path [load_cell $cell]
if {[property FIXED_BBOX] eq ""} {
    fail "$mag_path has no FIXED_BBOX"
}

file mkdir [file dirname $gds_path]
file delete $gds_path
gds write $gds_path
if {![file exists $gds_path]} {
    fail "Magic wrote no $gds_path"
}
quit -noprompt
