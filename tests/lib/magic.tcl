# Runs one of scripts/magic/*.tcl in batch Magic, as the Makefile does.

set magic_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Returns Magic's output, or raises an error with it when the script fails.
# folder is the run folder; settings are the script's environment values.
proc magic_script {script folder settings} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    # Only the given settings reach the script, whatever the caller's environment holds.
    set assignments {-u CELL -u GDS -u LEF -u MAG}
    dict for {name value} $settings {
        lappend assignments $name=$value
    }
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        return [exec env {*}$assignments magic -dnull -noconsole -rcfile $rcfile \
            [file join $::magic_root scripts magic $script] 2>@1]
    } finally {
        cd $here
    }
}
