# Reads Liberty files in OpenSTA and returns its warnings. OpenSTA failing,
# missing, or stopping short of the end of the script is an error.

proc sta_read {args} {
    set script [file join [::tcltest::temporaryDirectory] sta_read.tcl]
    set handle [open $script w]
    foreach path $args {
        puts $handle [list read_liberty $path]
    }
    puts $handle {puts "sta_read: done"}
    puts $handle exit
    close $handle
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta_read: OpenSTA failed: $output"
    }
    if {![regexp -line {^sta_read: done$} $output]} {
        error "sta_read: OpenSTA stopped before the end of its script: $output"
    }
    return [lmap line [split $output \n] {
        if {![regexp -nocase {warning|error} $line]} continue
        set line
    }]
}
