# Reads Liberty files in OpenSTA and returns what it printed; any warning or error is the caller's failure.

proc sta_read {args} {
    set script [file join [::tcltest::temporaryDirectory] sta_read.tcl]
    set handle [open $script w]
    foreach path $args {
        puts $handle [list read_liberty $path]
    }
    puts $handle exit
    close $handle
    catch {exec sta -no_init -no_splash -exit $script 2>@1} output
    return [lmap line [split $output \n] {
        if {![regexp -nocase {warning|error} $line]} continue
        set line
    }]
}
