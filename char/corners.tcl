# Corners of the specification, read from the locked limits file.

namespace eval corners {}

# The limits file is TOML. We read only the [[corner]] tables, and refuse any
# line in them that we cannot read rather than guess.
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
    set number 0
    foreach line [split $text \n] {
        incr number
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
        } elseif {[regexp {^(vdd|temp)\s*=\s*(\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set current $key $value
        } elseif {[regexp {^params\s*=\s*\{(.*)\}$} $line -> body]} {
            dict set current params [params $path $number $body]
        } else {
            error "corners: cannot read line $number of $path: '$line'"
        }
    }
    if {$inside} {
        lappend found $current
    }

    set corners [dict create]
    foreach corner $found {
        foreach key {name process vdd temp params} {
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

# An inline table of numbers: {w_in = 150e-12, t_edge = 30e-12}.
proc corners::params {path number body} {
    set params [dict create]
    foreach item [split $body ,] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $item -> key value] || ![string is double -strict $value]} {
            error "corners: cannot read '[string trim $item]' in the params of line $number of $path"
        }
        dict set params $key $value
    }
    return $params
}

proc corners::get {path name} {
    set corners [read $path]
    if {![dict exists $corners $name]} {
        error "corners: no corner $name in $path"
    }
    return [dict get $corners $name]
}
