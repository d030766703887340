# Sizing probes of an SRDR cell. A probe edits the device lines of an
# extracted netlist (sizes, terminals, added devices), or scales the wiring
# of a net, then runs the cell's pulse bench and case bench under
# signoff sim at both corners and judges every row of the cell. The steps
# and their edits are in doc/sizing/steps.tcl.
#
#   tclsh doc/sizing/probe.tcl run STEP [EXTRACTED CDL]
#   tclsh doc/sizing/probe.tcl table STEP ...
#   tclsh doc/sizing/probe.tcl rst doc/sizing/steps.rst

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches netlist.tcl]

namespace eval probe {
    variable cell srdr_and2_1
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable steps [dict create]
    variable root $::root
    variable benches {srdr_and2_1_tb srdr_and2_1_cases}
}

proc probe::step {name parent about edits {outcome ""}} {
    variable steps
    if {[dict exists $steps $name]} {
        error "probe: step $name is defined twice"
    }
    if {$parent ne "" && ![dict exists $steps $parent]} {
        error "probe: step $name builds on $parent, which is not defined before it"
    }
    dict set steps $name [dict create parent $parent about $about edits $edits outcome $outcome]
}

# The cell area of a drawn step, um2, as signoff's lvs reported it.
proc probe::area {name um2} {
    variable steps
    if {![dict exists $steps $name] || [dict get $steps $name parent] ne ""} {
        error "probe: $name is no drawn step"
    }
    dict set steps $name area $um2
}

# The drawing whose area a step has.
proc probe::drawing {name} {
    variable steps
    while {[dict get $steps $name parent] ne ""} {
        set name [dict get $steps $name parent]
    }
    return $name
}

# The edits of a step and of every step it builds on, oldest first.
proc probe::edits {name} {
    variable steps
    if {![dict exists $steps $name]} {
        error "probe: no step $name"
    }
    set parent [dict get $steps $name parent]
    set own [dict get $steps $name edits]
    if {$parent eq ""} {
        return $own
    }
    return [concat [edits $parent] $own]
}

# A device's identity in either netlist: its kind, gate and the unordered
# pair of channel nets. The schematic names each one.
proc probe::identity {kind drain gate source} {
    return [list $kind $gate {*}[lsort [list $drain $source]]]
}

# The schematic's devices by identity, each with its name and total width.
# Fingers of one device in the layout share its identity, and a width edit
# scales each of them.
proc probe::names {cdl} {
    variable cell
    set names [dict create]
    foreach device [dict get [netlist::read $cdl $cell] devices] {
        lassign $device name kind drain gate source width
        set key [identity $kind $drain $gate $source]
        if {[dict exists $names $key]} {
            error "probe: $cdl: [lindex [dict get $names $key] 0] and $name are parallel, so neither can be told apart"
        }
        dict set names $key [list [string range $name 1 end] $width]
    }
    return $names
}

# Junction sizes of a device drawn alone with one contact per side, as the
# kit's symbols give them.
proc probe::junctions {width} {
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    return [list ad $area as $area pd $perimeter ps $perimeter]
}

proc probe::number {value} {
    return [format %.6g $value]
}

# A device line's words with its gate and channel nets as a change gives
# them.
proc probe::rewire {words change name} {
    if {[dict exists $change g]} {
        lset words 2 [dict get $change g]
    }
    if {[dict exists $change move]} {
        dict for {from to} [dict get $change move] {
            set index [lsearch -exact [lrange $words 1 3] $from]
            if {$index < 0} {
                error "probe: $name has no terminal on $from"
            }
            lset words [expr {$index + 1}] $to
        }
    }
    return $words
}

# Applies edits to a netlist's text. Device lines are found by the
# schematic name that their identity maps to in names (extracted) or by
# their own name (CDL). A wiring edit scales every capacitor on a net, to
# ask what a shorter wire would buy.
proc probe::edit {text edits names} {
    variable cell
    set changes [dict create]
    set scales [dict create]
    set added {}
    foreach edit $edits {
        set verb [lindex $edit 0]
        switch -- $verb {
            size {
                lassign $edit - device
                set pairs [lrange $edit 2 end]
                if {[llength $pairs] % 2 || ![llength $pairs]} {
                    error "probe: '$edit' needs w or l with a value"
                }
                foreach {key value} $pairs {
                    if {$key ni {w l} || ![string is double -strict $value] || $value <= 0} {
                        error "probe: '$edit' sets $key to $value"
                    }
                    dict set changes $device $key $value
                }
            }
            move {
                lassign $edit - device from to
                if {[llength $edit] != 4} {
                    error "probe: '$edit' is not move NAME FROM TO"
                }
                dict set changes $device move $from $to
            }
            gate {
                lassign $edit - device net
                if {[llength $edit] != 3} {
                    error "probe: '$edit' is not gate NAME NET"
                }
                dict set changes $device g $net
            }
            wiring {
                lassign $edit - net factor
                if {[llength $edit] != 3 || ![string is double -strict $factor] || $factor < 0} {
                    error "probe: '$edit' is not wiring NET FACTOR"
                }
                dict set scales $net $factor
            }
            remove {
                if {[llength $edit] != 2} {
                    error "probe: '$edit' is not remove NAME"
                }
                set removed [lindex $edit 1]
                set added [lmap device $added {if {[lindex $device 0] eq $removed} continue; set device}]
                dict set changes $removed remove 1
            }
            add {
                if {[llength $edit] != 9} {
                    error "probe: '$edit' is not add NAME MODEL D G S B W L"
                }
                lappend added [lrange $edit 1 end]
            }
            default {
                error "probe: unknown edit '$edit'"
            }
        }
    }

    set seen {}
    set scaled [dict create]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$head eq ".ends" && $inside} {
            foreach device $added {
                lassign $device name model drain gate source bulk width length
                if {[dict exists $changes $name]} {
                    set change [dict get $changes $name]
                    foreach {key variable} {w width l length} {
                        if {[dict exists $change $key]} {
                            set $variable [dict get $change $key]
                        }
                    }
                    lassign [rewire [list $name $drain $gate $source] $change $name] - drain gate source
                }
                if {$names eq ""} {
                    lappend lines "X$name $drain $gate $source $bulk sky130_fd_pr__$model L=$length W=$width nf=1 m=1"
                } else {
                    set sizes [lmap {key value} [junctions $width] {set _ $key=[number $value]}]
                    lappend lines "X$name $drain $gate $source $bulk sky130_fd_pr__$model [join $sizes] w=$width l=$length"
                }
                lappend seen $name
            }
            set inside 0
        }
        if {$inside && [string match -nocase c* $head] && [llength $words] == 4} {
            set factor 1.0
            foreach net [lrange $words 1 2] {
                if {[dict exists $scales $net]} {
                    set factor [expr {$factor * [dict get $scales $net]}]
                    dict set scaled $net 1
                }
            }
            if {$factor != 1.0} {
                set value [netlist::value [lindex $words 3]]
                if {$value eq ""} {
                    error "probe: cannot read the capacitor '$line'"
                }
                lset words 3 [number [expr {$value * $factor}]]
                set line [join $words]
            }
            lappend lines $line
            continue
        }
        if {!$inside || ![string match -nocase x* $head] || [llength $words] < 6} {
            lappend lines $line
            continue
        }
        lassign [lrange $words 1 5] drain gate source bulk model
        if {$names eq ""} {
            set name [string range [lindex $words 0] 1 end]
            set total ""
        } else {
            set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
            set key [identity $kind $drain $gate $source]
            if {![dict exists $names $key]} {
                error "probe: extracted device '[lindex $words 0] $drain $gate $source' has no schematic device"
            }
            lassign [dict get $names $key] name total
        }
        if {![dict exists $changes $name]} {
            lappend lines $line
            continue
        }
        lappend seen $name
        set change [dict get $changes $name]
        if {[dict exists $change remove]} {
            continue
        }
        set words [rewire $words $change $name]
        set width [lindex [regexp -inline -nocase {\mw=([0-9.e+-]+)} $line] 1]
        set new $width
        if {[dict exists $change w]} {
            set new [expr {$total eq "" ? [dict get $change w] : $width * [dict get $change w] / $total}]
        }
        set out [lrange $words 0 5]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
                lappend out $word
                continue
            }
            switch -- [string tolower $key] {
                w { set value [number $new] }
                l { if {[dict exists $change l]} { set value [dict get $change l] } }
                ad - as { if {[string is double -strict $value]} { set value [number [expr {$value * $new / $width}]] } }
                pd - ps { if {[string is double -strict $value]} { set value [number [expr {$value + $new - $width}]] } }
            }
            lappend out $key=$value
        }
        lappend lines [join $out]
    }
    # The schematic has no wiring to scale.
    foreach net [expr {$names eq "" ? {} : [dict keys $scales]}] {
        if {![dict exists $scaled $net]} {
            error "probe: the netlist has no wiring capacitor on $net"
        }
    }
    foreach name [concat [dict keys $changes] [lmap device $added {lindex $device 0}]] {
        if {$name ni $seen && ![dict exists $changes $name remove]} {
            error "probe: the netlist has no device $name to edit"
        }
    }
    return [join $lines \n]
}

proc probe::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc probe::spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Rows of the cell with a bound, from the locked specification and the
# project's configuration, as {name figure min max}.
proc probe::rows {paths} {
    variable cell
    set rows {}
    foreach path $paths {
        set row ""
        foreach line [concat [split [slurp $path] \n] {[[end]]}] {
            if {[string match {\[*} [string trim $line]]} {
                if {$row ne "" && [dict get $row cell] eq $cell && ![dict exists $row stretch]
                    && ([dict exists $row min] || [dict exists $row max])} {
                    lappend rows [list [dict get $row name] [dict get $row figure] \
                        [expr {[dict exists $row min] ? [dict get $row min] : ""}] \
                        [expr {[dict exists $row max] ? [dict get $row max] : ""}]]
                }
                set row [expr {[string trim $line] eq {[[spec]]} ? [dict create cell ""] : ""}]
                continue
            }
            if {$row ne "" && [regexp {^\s*(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
                dict set row $key $value
            }
        }
    }
    return $rows
}

# Figures that a bench run printed as "name = number": the post script's
# log for the pulse bench, ngspice's own for the case bench.
proc probe::figures {name} {
    variable benches
    variable corners
    set figures [dict create]
    foreach bench $benches {
        foreach corner $corners {
            set folder [file join build signoff sizing-$name.sim.$bench spec $bench $corner]
            set log [file join $folder [expr {[string match *_tb $bench] ? "post.log" : "run.log"}]]
            if {![file readable $log]} {
                error "probe: $bench printed nothing at $corner for $name ($log is missing)"
            }
            set count 0
            foreach line [split [slurp $log] \n] {
                if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> figure value] && [string is double -strict $value]} {
                    dict set figures $corner $bench.$figure $value
                    incr count
                }
            }
            if {!$count} {
                error "probe: $log holds no figures"
            }
        }
    }
    return $figures
}

proc probe::run {name extracted cdl} {
    variable cell
    variable benches
    variable corners
    set folder [file join build sizing $name]
    file delete -force $folder
    set edits [edits $name]
    spill [file join $folder $cell.spice] [edit [slurp $extracted] $edits [names $cdl]]
    spill [file join $folder $cell.cdl] [edit [slurp $cdl] $edits ""]

    set config [file join $folder study.toml]
    set lines [list "include = \"signoff/skril.limits.toml\"" "name = \"sizing-$name\"" {[library]} \
        "cells = \[\"$cell\"\]" "layout = \"build/gds/{cell}.gds\"" \
        "schematic = \"$folder/{cell}.cdl\"" "extracted = \"$folder/{cell}.spice\"" \
        "legal = \"!(A & A_N) & !(B & B_N)\""]
    foreach bench $benches {
        lappend lines {[[bench]]} "name = \"$bench\"" "deck = \"benches/$bench.spice\""
        if {[string match *_tb $bench]} {
            lappend lines "post = \"tclsh benches/measure.tcl $cell\""
        }
    }
    spill $config [join $lines \n]\n

    # signoff sim exits non-zero where a row misses, which a probe expects.
    set output ""
    foreach bench $benches {
        catch {exec signoff sim $config $bench 2>@1} text
        append output $text \n
    }
    spill [file join $folder sim.txt] $output
    set figures [figures $name]
    spill [file join $folder figures.txt] [join [lmap corner $corners {
        join [lmap {figure value} [dict get $figures $corner] {set _ "$corner $figure $value"}] \n
    }] \n]\n
    return $figures
}

proc probe::load {name} {
    set path [file join build sizing $name figures.txt]
    if {![file readable $path]} {
        error "probe: step $name has not been run ($path is missing)"
    }
    set figures [dict create]
    foreach line [split [string trim [slurp $path]] \n] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            error "probe: $path: cannot read '$line'"
        }
        dict set figures {*}$line
    }
    return $figures
}

# Rows that fail at a corner, as {row corner value}. A figure that the
# benches did not print fails too.
proc probe::misses {figures rows} {
    variable corners
    set misses {}
    foreach row $rows {
        lassign $row name figure min max
        foreach corner $corners {
            if {![dict exists $figures $corner $figure]} {
                lappend misses [list $name $corner missing]
                continue
            }
            set value [dict get $figures $corner $figure]
            if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
                lappend misses [list $name $corner $value]
            }
        }
    }
    return $misses
}

# The rows that the probe's benches print.
proc probe::rows_here {} {
    variable root
    variable benches
    set rows [rows [list [file join $root signoff skril.limits.toml] [file join $root signoff skril.toml] [file join $root signoff skril.cells.toml]]]
    return [lmap row $rows {
        if {[lindex [split [lindex $row 1] .] 0] ni $benches} continue
        set row
    }]
}

proc probe::table {names} {
    variable corners
    set columns {
        energy_code00_fj energy_code01_fj energy_code10_fj energy_code11_fj delay_ps width_ps
        fire_width_ps drive_pct glitch_node_pct glitch_all_node_pct glitch_all_out_pct share_node_pct
        share_internal_pct late_internal_pct late_node_pct hold_node_pct
    }
    set rows [rows_here]
    foreach name $names {
        set figures [load $name]
        foreach corner $corners {
            set values [lmap column $columns {
                set key [expr {[string match late_* $column] || [string match glitch_all* $column] ? "srdr_and2_1_cases" : "srdr_and2_1_tb"}].$column
                expr {[dict exists $figures $corner $key] ? [format %.1f [dict get $figures $corner $key]] : "-"}
            }]
            puts "$name [string range $corner 0 1] [join $values { }]"
        }
        set misses [misses $figures $rows]
        puts "$name misses: [expr {[llength $misses] ? [join [lmap miss $misses {join $miss :}] {, }] : {none}}]"
    }
}

# One row per step and corner, as an RST list table.
proc probe::rst {} {
    variable steps
    variable corners
    set columns {
        energy_code00_fj energy_code01_fj energy_code10_fj energy_code11_fj delay_ps width_ps fire_width_ps
        drive_pct glitch_node glitch_out share_node_pct share_internal_pct late_internal_pct hold_node_pct
    }
    set lines [list ".. Generated by doc/sizing/probe.tcl from the figures of each step's run; do not edit." "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - run" "     - change" "     - corner" "     - E00" "     - E01" "     - E10" "     - E11" \
        "     - delay" "     - width" "     - fire" "     - drive" "     - glitch node" "     - glitch out" \
        "     - share node" "     - share st1" "     - late st1" "     - hold" "     - area" "     - outcome"]
    set rows [rows_here]
    dict for {name step} $steps {
        set figures [load $name]
        set drawing [drawing $name]
        set area [expr {[dict exists $steps $drawing area] ? [dict get $steps $drawing area] : "-"}]
        foreach corner $corners {
            set values {}
            foreach column $columns {
                set tb srdr_and2_1_tb
                set cases srdr_and2_1_cases
                switch -- $column {
                    glitch_node {
                        set value [expr {min([dict get $figures $corner $tb.glitch_node_pct], [dict get $figures $corner $cases.glitch_all_node_pct])}]
                    }
                    glitch_out {
                        set value [expr {max([dict get $figures $corner $tb.glitch_out_pct], [dict get $figures $corner $cases.glitch_all_out_pct])}]
                    }
                    late_internal_pct {
                        set value [dict get $figures $corner $cases.$column]
                    }
                    default {
                        set value [dict get $figures $corner $tb.$column]
                    }
                }
                lappend values [format %.1f $value]
            }
            if {$corner eq [lindex $corners 0]} {
                set misses [misses $figures $rows]
                set outcome [dict get $step outcome]
                if {[llength $misses]} {
                    append outcome " (misses [join [lsort -unique [lmap miss $misses {string map {srdr_and2_1_ ""} [lindex $miss 0]}]] {, }])"
                }
                set head [list $name [dict get $step about]]
                set tail [list $area $outcome]
            } else {
                set head {"" ""}
                set tail {"" ""}
            }
            foreach value [concat $head [list [string range $corner 0 1]] $values $tail] prefix [concat {{   * -}} [lrepeat [expr {[llength $values] + 4}] {     -}]] {
                lappend lines [string trimright "$prefix $value"]
            }
        }
    }
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $here steps.tcl]
    cd $root
    set command [lindex $argv 0]
    switch -- $command {
        run {
            lassign [lrange $argv 1 end] name extracted cdl
            if {$extracted eq ""} { set extracted build/extracted/$probe::cell.spice }
            if {$cdl eq ""} { set cdl views/cdl/$probe::cell.cdl }
            probe::run $name $extracted $cdl
            probe::table [list $name]
        }
        table {
            probe::table [lrange $argv 1 end]
        }
        rst {
            probe::spill [lindex $argv 1] [probe::rst]
        }
        default {
            puts stderr "usage: tclsh doc/sizing/probe.tcl run STEP \[EXTRACTED CDL\] | table STEP ... | rst OUTPUT"
            exit 2
        }
    }
}
