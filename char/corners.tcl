# Corners of the specification, read from the locked limits file.

namespace eval corners {}

# The limits file is TOML. We read only the [[corner]] tables and their plain
# keys, and refuse anything we cannot read rather than guess.
proc corners::read {path} {
    if {![file readable $path]} {
        error "corners: cannot read $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set found {}
    set current {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend found $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(name|process)\s*=\s*"([^"]+)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(vdd|temp)\s*=\s*(-?[0-9.eE+-]+)$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend found $current
    }

    set corners [dict create]
    foreach corner $found {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "corners: a corner in $path has no $key"
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    if {![dict size $corners]} {
        error "corners: no corner in $path"
    }
    return $corners
}

proc corners::get {path name} {
    set corners [read $path]
    if {![dict exists $corners $name]} {
        error "corners: no corner $name in $path"
    }
    return [dict get $corners $name]
}
