# Writes the pulse and margin bench of an SRDR cell, CELL_tb.spice.
#
#   tclsh benches/gen.tcl CELL OUTPUT

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

namespace eval gen {
    variable root [file dirname $here]
}

# The .subckt port order of the cell's CDL, which the instance follows.
proc gen::ports {cell cdl} {
    if {![file readable $cdl]} {
        error "gen: no CDL for $cell at $cdl"
    }
    set handle [open $cdl]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> rest]} {
            return [lmap port $rest {if {[string first = $port] >= 0} break; set port}]
        }
    }
    error "gen: $cdl has no subcircuit $cell"
}

# A time in the main run, as an expression of the corner's parameters.
proc gen::at {window offset} {
    return "{$window * t_period + $offset}"
}

# An instance on a bench's nets in the CDL's port order, on its own supply
# net, with every supply of the cell's bulk and ground on vgnd.
proc gen::instance_on {name cell ports nets supply} {
    set words [list $name]
    foreach port $ports {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend words $supply }
            {^(VGND|VNB)$} { lappend words vgnd }
            default {
                if {![dict exists $nets $port]} {
                    error "bench: $cell has a port $port that the bench does not drive"
                }
                lappend words [dict get $nets $port]
            }
        }
    }
    return [join [lappend words $cell] { }]
}

# PWL points of one input over the main run.
proc gen::main_points {cell pin windows} {
    set points [list 0 0]
    set index 0
    foreach window $windows {
        if {[lsearch [bench::driven $cell $window] $pin] >= 0} {
            if {[dict get $window kind] eq "glitch"} {
                lappend points \
                    [at $index lead] 0 \
                    [at $index "lead + glitch_edge"] {{glitch_level}} \
                    [at $index "lead + glitch_edge + glitch_w"] {{glitch_level}} \
                    [at $index "lead + 2 * glitch_edge + glitch_w"] 0
            } else {
                lappend points \
                    [at $index lead] 0 \
                    [at $index "lead + ramp"] {{vdd}} \
                    [at $index "lead + w_in"] {{vdd}} \
                    [at $index "lead + w_in + ramp"] 0
            }
        }
        incr index
    }
    return $points
}

# A source line with its PWL points, four points to a line.
proc gen::pwl_source {pin points} {
    set lines [list "[source_name $pin] [bench::node $pin] 0 pwl("]
    foreach {t0 v0 t1 v1 t2 v2 t3 v3} $points {
        set words [list $t0 $v0]
        foreach {t v} [list $t1 $v1 $t2 $v2 $t3 $v3] {
            if {$t ne ""} {
                lappend words $t $v
            }
        }
        lappend lines "+ [join $words { }]"
    }
    lappend lines "+ )"
    return $lines
}

proc gen::source_name {pin} {
    return v[bench::node $pin]
}

# A control line that gives an input a new PWL from constant vectors.
proc gen::alter {pin points} {
    set words {}
    foreach point $points {
        lappend words [expr {[string is double -strict $point] ? $point : "\$&$point"}]
    }
    return "alter @[source_name $pin]\[pwl\] = \[ [join $words { }] \]"
}

# Parameters of the pulse scans, and the values that their control lines use.
proc gen::scan_parameters {} {
    set widest [lindex $cells::pulse_widths end]
    set lines [list \
        ".param lead = $cells::lead" \
        ".param ramp = {t_edge / 0.8}" \
        ".param rise_end = {lead + ramp}" \
        ".param scan_stop = {lead + ${widest}e-12 + ramp + $cells::pulse_settle}"]
    foreach name {vdd lead ramp rise_end scan_stop} {
        lappend lines ".csparam ${name}_value = {$name}"
    }
    return $lines
}

# The cell's instance, on the bench's nets in the CDL's port order.
proc gen::instance {cell ports} {
    set info [bench::get $cell]
    set pins [concat [dict get $info inputs] [dict get $info outputs]]
    set nets {}
    foreach port $ports {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend nets vpwr }
            {^(VGND|VNB)$} { lappend nets vgnd }
            default {
                if {[lsearch -exact $pins $port] < 0} {
                    error "gen: $cell has a port $port that the bench does not drive"
                }
                lappend nets [bench::node $port]
            }
        }
    }
    return "xdut [join $nets { }] $cell"
}

# Control lines of pulse scans, each run over every scanned width with the
# inputs it does not pulse held.
proc gen::scan_lines {cell scans} {
    set lines {}
    foreach scan $scans {
        lassign $scan name pulsed held rail
        lappend lines "* scan $name"
        foreach pin [dict get [bench::get $cell] inputs] {
            if {[lsearch $pulsed $pin] < 0} {
                set level [expr {[lsearch $held $pin] >= 0 ? "vdd_value" : 0}]
                lappend lines [alter $pin [list 0 $level 1 $level]]
            }
        }
        lappend lines "foreach width $cells::pulse_widths" \
            "  let scan_fall = lead_value + \$width * 1e-12" \
            "  let scan_fall_end = scan_fall + ramp_value"
        foreach pin $pulsed {
            lappend lines "  [alter $pin {0 0 lead_value 0 rise_end_value vdd_value scan_fall vdd_value scan_fall_end 0}]"
        }
        lappend lines "  tran $cells::step \$&scan_stop_value" \
            "  wrdata scan_${name}_\$width [join [bench::scan_columns $cell] { }]" \
            end
    }
    return $lines
}

proc gen::write {cell cdl path} {
    set info [bench::get $cell]
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    set windows [bench::windows $cell]
    set ports [ports $cell $cdl]
    set reset_pins [bench::driven $cell [lindex [lsearch -all -inline -exact -index 1 $windows eval] end]]

    set lines [list \
        "* ${cell}_tb: pulse and margin bench, generated by benches/gen.tcl" \
        "* Evaluations over every code-to-code transition, idle and partial windows," \
        "* the charge-sharing pair and the noise glitch in one run, the evaluations" \
        "* again with the drive load, then the hold run, the spacer leakage and the" \
        "* narrowest firing pulse of every input and code. benches/measure.tcl" \
        "* reads what the runs write." \
        "" \
        {*}[scan_parameters] \
        ".param glitch_level = {glitch_amp * vdd}" \
        ".param main_stop = {[llength $windows] * t_period}" \
        ".param drive_stop = {[llength [bench::drive_windows $cell]] * t_period}" \
        ".param fall = {lead + w_in}" \
        ".param fall_end = {lead + w_in + ramp}" \
        ".param hold_start = {t_period}" \
        ".param hold_ramped = {t_period + ramp}" \
        ".param hold_stop = {hold_start + hold_t + t_period}" \
        ".param hold_high = {hold_level * vdd}"]
    foreach name {c_load main_stop drive_stop fall fall_end hold_start hold_ramped hold_stop hold_high} {
        lappend lines ".csparam ${name}_value = {$name}"
    }

    lappend lines "" "vpwr vpwr 0 {vdd}" "vgnd vgnd 0 0"
    foreach pin $inputs {
        lappend lines {*}[pwl_source $pin [main_points $cell $pin $windows]]
    }
    lappend lines [instance $cell $ports]
    foreach pin $outputs {
        lappend lines "cload_[bench::node $pin] [bench::node $pin] 0 {c_load}"
    }

    lappend lines "" .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"

    # Main run
    lappend lines "tran $cells::step \$&main_stop_value" \
        "wrdata main [join [bench::main_columns $cell] { }]"

    # Drive run: the main run's sources again, with the drive load
    lappend lines "* drive"
    foreach pin $outputs {
        lappend lines "alter cload_[bench::node $pin] = [dict get $info drive_load]"
    }
    lappend lines "tran $cells::step \$&drive_stop_value" \
        "wrdata drive [join [bench::drive_columns $cell] { }]"
    foreach pin $outputs {
        lappend lines "alter cload_[bench::node $pin] = \$&c_load_value"
    }

    # Hold run: one evaluation that resets the cell, then every input at the hold level
    lappend lines "* hold"
    foreach pin $inputs {
        set points {0 0}
        if {[lsearch $reset_pins $pin] >= 0} {
            lappend points lead_value 0 rise_end_value vdd_value fall_value vdd_value fall_end_value 0
        }
        lappend points hold_start_value 0 hold_ramped_value hold_high_value hold_stop_value hold_high_value
        lappend lines [alter $pin $points]
    }
    lappend lines "tran $bench::hold_step \$&hold_stop_value 0 $bench::hold_max_step" \
        "wrdata hold [join [bench::hold_columns $cell] { }]"

    # Spacer leakage
    lappend lines "* leakage"
    foreach pin $inputs {
        lappend lines [alter $pin {0 0 1 0}]
    }
    lappend lines op "wrdata leak vpwr#branch"

    # Narrowest firing pulse
    lappend lines {*}[scan_lines $cell [bench::scans $cell]]
    lappend lines quit .endc .end
    spill $path $lines
}

proc gen::spill {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# The entry of a deck generator, tclsh benches/NAME.tcl CELL OUTPUT: it calls
# NAME::write with the cell's committed CDL. Exits 2 on a wrong call and 1 on
# any error.
proc gen::deck_main {name arguments} {
    variable root
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh benches/$name.tcl CELL OUTPUT"
        exit 2
    }
    lassign $arguments cell output
    if {[catch {${name}::write $cell [file join $root views cdl $cell.cdl] $output} message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gen::deck_main gen $argv
}

# A bench that signoff runs as a command once for each corner, NAME.tcl
# with the procedures NAME::liberty, NAME::write and NAME::figures: it reads
# the corner's Liberty, writes NAME.spice in the run folder, runs it there on
# one ngspice thread (ngspice writes its waveforms where it runs) and prints
# the figures. Exits 2 on a wrong call and 1 on any error.
proc gen::command_main {name arguments} {
    variable root
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh benches/$name.tcl CELL"
        exit 2
    }
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($variable)]} {
            puts stderr "$name: $variable is not set"
            exit 2
        }
    }
    set cell [lindex $arguments 0]
    set folder $::env(SIGNOFF_DIR)
    if {[catch {
        set params [measure::parameters]
        set pins [${name}::liberty [file join $root views lib skril__$::env(SIGNOFF_CORNER).lib] $cell]
        ${name}::write $cell $pins $params $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file join $folder $name.spice]
        set ::env(OMP_NUM_THREADS) 1
        set saved [pwd]
        cd $folder
        set failed [catch {exec ngspice -b $name.spice > $name.log 2>@1} message]
        cd $saved
        if {$failed} {
            error "$name: ngspice failed on $cell ($message); see [file join $folder $name.log]"
        }
        measure::print [${name}::figures $cell $pins $params $folder]
    } message]} {
        puts stderr $message
        exit 1
    }
}
