# SDF back-annotation of the Verilog models. OpenSTA writes the SDF of a
# one-cell netlist from a Liberty file, and every IOPATH it writes must land on
# a specify path of the same ports whose condition is the COND text, as an
# annotating simulator matches them. Whitespace is the only freedom we allow.

namespace eval sdf {}

# Runs OpenSTA on one instance of the cell and returns the SDF's path.
proc sdf::write {liberty cell inputs outputs folder} {
    file mkdir $folder
    set ports [concat $inputs $outputs]
    set netlist [file join $folder top.v]
    set handle [open $netlist w]
    puts $handle "module top ([join $ports {, }]);"
    puts $handle "  input [join $inputs {, }];"
    puts $handle "  output [join $outputs {, }];"
    puts $handle "  $cell u0 ([join [lmap port $ports {string cat .$port ($port)}] {, }]);"
    puts $handle endmodule
    close $handle

    set path [file join $folder top.sdf]
    file delete -force $path
    set script [file join $folder write_sdf.tcl]
    set handle [open $script w]
    puts $handle [list read_liberty $liberty]
    puts $handle [list read_verilog $netlist]
    puts $handle "link_design top"
    puts $handle [list write_sdf -no_timestamp $path]
    puts $handle exit
    close $handle
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sdf: OpenSTA failed on $cell: $output"
    }
    if {[regexp -nocase -line {^.*(warning|error).*$} $output line]} {
        error "sdf: OpenSTA said '$line' on $cell"
    }
    if {![file readable $path]} {
        error "sdf: OpenSTA wrote no SDF for $cell"
    }
    return $path
}

proc sdf::contents {path} {
    if {![file readable $path]} {
        error "sdf: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc sdf::squeeze {text} {
    return [regsub -all {\s+} $text {}]
}

# Whether every parenthesis of a text closes, and none closes early.
proc sdf::balanced {text} {
    set depth 0
    foreach character [split $text {}] {
        if {$character eq "("} {
            incr depth
        } elseif {$character eq ")"} {
            incr depth -1
        }
        if {$depth < 0} {
            return 0
        }
    }
    return [expr {$depth == 0}]
}

# The COND expression that directly precedes an IOPATH, from the text before
# it, or empty. The expression may hold parentheses of its own, so it is the
# text after the last COND keyword when that text is balanced and holds no
# other entry.
proc sdf::condition {before} {
    set at [string last "(COND" $before]
    if {$at < 0} {
        return ""
    }
    set expression [string range $before [expr {$at + 5}] end]
    if {[string first "(IOPATH" $expression] >= 0 || [string first "(COND" $expression] >= 0} {
        return ""
    }
    if {![balanced $expression]} {
        return ""
    }
    return [squeeze $expression]
}

# The CELL entries of an SDF text as celltype and body, one after another.
proc sdf::cells {path text} {
    set starts [lmap block [regexp -all -inline -indices {\(CELL\s} $text] {lindex $block 0}]
    lappend starts [string length $text]
    set found {}
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set body [string range $text $start [expr {$next - 1}]]
        if {![regexp {^\(CELL\s*\(CELLTYPE\s+"([^"]+)"\)} $body -> celltype]} {
            error "sdf: a CELL of $path has no CELLTYPE"
        }
        lappend found $celltype $body
    }
    return $found
}

# Every IOPATH of an SDF file as {celltype condition from to}, the condition
# empty where there is no COND.
proc sdf::iopaths {path} {
    set text [contents $path]
    if {![regexp {^\s*\(DELAYFILE} $text]} {
        error "sdf: $path is no DELAYFILE"
    }
    if {![balanced $text]} {
        error "sdf: the parentheses of $path do not balance"
    }

    set found {}
    foreach {celltype body} [cells $path $text] {
        foreach {whole from to} [regexp -all -inline -indices {\(IOPATH\s+(\S+)\s+(\S+)\s} $body] {
            set at [lindex $whole 0]
            lappend found [list $celltype [condition [string range $body 0 [expr {$at - 1}]]] \
                [string range $body {*}$from] [string range $body {*}$to]]
        }
    }
    return $found
}

# The non-empty lines of every specify block of a Verilog file, each after
# the name of its module.
proc sdf::specify_lines {path} {
    set found {}
    foreach {- module body} [regexp -all -inline {module\s+(\w+)\s*\(.*?specify(.*?)endspecify} [contents $path]] {
        foreach line [split $body \n] {
            set line [string trim $line]
            if {$line ne ""} {
                lappend found $module $line
            }
        }
    }
    return $found
}

# Every specify path of a Verilog file as {module condition from to}.
proc sdf::specify_paths {path} {
    set found {}
    foreach {module line} [specify_lines $path] {
        if {[regexp {^if\s*\((.*)\)\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=} $line -> condition from to]} {
            lappend found [list $module [squeeze $condition] $from $to]
        } elseif {[regexp {^\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=} $line -> from to]} {
            lappend found [list $module {} $from $to]
        } elseif {[regexp {^\(\s*(?:posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*[+-]?:\s*1'b[01]\s*\)\s*\)\s*=} $line -> from to]} {
            # An edge-sensitive path takes an IOPATH of its ports
            lappend found [list $module {} $from $to]
        } elseif {[regexp {^\$(width|recrem)\s*\(} $line]} {
            continue
        } else {
            error "sdf: cannot read the specify line '$line' of $path"
        }
    }
    if {![llength $found]} {
        error "sdf: $path has no specify path"
    }
    return $found
}

# The specify paths that no IOPATH annotates and the IOPATHs that land on no
# path, each a list.
proc sdf::unmatched {iopaths paths} {
    set lonely_paths [lmap path $paths {
        if {[lsearch -exact $iopaths $path] >= 0} continue
        set path
    }]
    set lonely_iopaths [lmap iopath $iopaths {
        if {[lsearch -exact $paths $iopath] >= 0} continue
        set iopath
    }]
    return [list $lonely_paths $lonely_iopaths]
}

# Every timing check of an SDF file as {celltype kind event ...}, the events
# squeezed, such as {srdr_stretch_1 WIDTH (posedgeA)}.
proc sdf::timing_checks {path} {
    set found {}
    foreach {celltype body} [cells $path [contents $path]] {
        foreach {- kind events} [regexp -all -inline {\((WIDTH|RECOVERY|REMOVAL)\s+((?:\((?:posedge|negedge)\s+\w+\)\s*)+)} $body] {
            lappend found [list $celltype $kind {*}[lmap event [regexp -all -inline {\([^)]*\)} $events] {squeeze $event}]]
        }
    }
    return $found
}

# The timing checks of a Verilog model in the same form: $width gives one
# WIDTH, and $recrem gives a RECOVERY and a REMOVAL of the same events.
proc sdf::specify_checks {path} {
    set found {}
    foreach {module line} [specify_lines $path] {
        if {[regexp {^\$width\s*\(\s*(posedge|negedge)\s+(\w+)\s*,} $line -> edge pin]} {
            lappend found [list $module WIDTH "($edge$pin)"]
        } elseif {[regexp {^\$recrem\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,} $line -> edge pin clock_edge clock]} {
            lappend found [list $module RECOVERY "($edge$pin)" "($clock_edge$clock)"] \
                [list $module REMOVAL "($edge$pin)" "($clock_edge$clock)"]
        }
    }
    return $found
}
