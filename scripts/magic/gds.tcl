# GDS of cell $CELL from its Magic layout ($MAG, else cells/CELL/CELL.mag) into $GDS.

set root [file normalize [file join [file dirname [info script]] .. ..]]

proc fail {message} {
    puts stderr "gds.tcl: $message"
    exit 1
}

foreach name {CELL GDS} {
    if {![info exists ::env($name)]} {
        fail "set $name in the environment"
    }
}
set cell $::env(CELL)
set gds_path [file normalize $::env(GDS)]
if {[info exists ::env(MAG)]} {
    set mag_path [file normalize $::env(MAG)]
} else {
    set mag_path [file join $root cells $cell $cell.mag]
}

# Magic makes an empty cell of a name it cannot read, so test the file first.
if {![file readable $mag_path]} {
    fail "cannot read $mag_path"
}
if {[file rootname [file tail $mag_path]] ne $cell} {
    fail "$mag_path does not hold cell $cell"
}
load [file rootname $mag_path]
if {[cellname list self] ne $cell || [property FIXED_BBOX] eq ""} {
    fail "$mag_path gave no cell $cell with a FIXED_BBOX"
}

file mkdir [file dirname $gds_path]
file delete $gds_path
gds write $gds_path
if {![file exists $gds_path]} {
    fail "Magic wrote no $gds_path"
}
quit -noprompt
