# What the Magic scripts share: their failure exit and loading the cell's .mag.
# A script sets script to its own name before it sources this file.

set root [file normalize [file join [file dirname [info script]] .. ..]]

proc fail {message} {
    puts stderr "$::script: $message"
    exit 1
}

proc require_environment {names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            fail "set $name in the environment"
        }
    }
}

# Loads cell from $MAG, else from cells/CELL/CELL.mag, and returns the path.
# Magic makes an empty cell of a name it cannot read, so the file is tested first.
proc load_cell {cell} {
    if {[info exists ::env(MAG)]} {
        set path [file normalize $::env(MAG)]
    } else {
        set path [file join $::root cells $cell $cell.mag]
    }
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    if {[file rootname [file tail $path]] ne $cell} {
        fail "$path does not hold cell $cell"
    }
    # make writes a cell's GDS and LEF in parallel, and a second Magic that
    # finds the .mag locked opens it read-only under another name, so we read
    # without locks. Neither script writes the .mag.
    locking disable
    load [file rootname $path]
    if {[cellname list self] ne $cell} {
        fail "$path gave no cell $cell"
    }
    return $path
}
