# Liberty for one corner from the cells' results files.
#
#   tclsh char/liberty.tcl CORNER OUTPUT RESULTS_FOLDER CELL ...
#
# RESULTS_FOLDER holds CELL/CORNER/results.txt and transitions.txt. Areas
# come from the LEF built in build/lef.

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here corners.tcl]
source [file join $here results.tcl]
source [file join $here stretch.tcl]

namespace eval liberty {
    variable root [file dirname $::here]
    variable lef_folder [file join $root build lef]
}

proc liberty::format_number {value} {
    return [format %.6g $value]
}

proc liberty::row {values} {
    return "\"[join [lmap value $values {format_number $value}] {, }]\""
}

proc liberty::area {cell} {
    variable lef_folder
    set path [file join $lef_folder $cell.lef]
    if {![file readable $path]} {
        error "liberty: no LEF for $cell at $path, so no area"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "liberty: $path gives no SIZE"
    }
    return [expr {$width * $height}]
}

proc liberty::table {name template rows {loads ""}} {
    if {$loads eq ""} {
        set loads $cells::loads
    }
    set lines [list "$name (\"$template\") \{" "  index_1 ([row $cells::slews]) ;" "  index_2 ([row $loads]) ;"]
    set text "  values ("
    append text [join [lmap values $rows {row $values}] ", \\\n          "]
    append text ") ;"
    lappend lines $text "\}"
    return $lines
}

proc liberty::indent {lines depth} {
    set pad [string repeat "  " $depth]
    return [lmap line $lines {string cat $pad $line}]
}

# Rows over slew, columns over load, of one figure of an arc.
proc liberty::grid {figures related output edge figure scale} {
    set rows {}
    foreach slew $cells::slews {
        set values {}
        foreach load $cells::loads {
            lappend values [expr {[dict get [results::arc $figures $related $output $edge $slew $load] $figure] * $scale}]
        }
        lappend rows $values
    }
    return $rows
}

# The table's loads up to the output's max_capacitance, where its energy
# tables end. Beyond it the cell does not give a full pulse in pulse
# operation, so a power tool has no use for energies there.
proc liberty::pulse_loads {cell output limit} {
    set loads {}
    foreach load $cells::loads {
        if {$load <= $limit} {
            lappend loads $load
        }
    }
    if {[llength $loads] < 2} {
        error "liberty: $cell gives a full pulse on $output only up to $limit pF, so its energy tables would have one load"
    }
    return $loads
}

# Rows over slew, columns over load, of one phase's energy of an arc in pJ.
# Each must be positive, since both phases draw from the supply.
proc liberty::energy_grid {cell figures related output phase loads} {
    set rows {}
    foreach slew $cells::slews {
        set values {}
        foreach load $loads {
            set run [results::energies $figures $related $output $slew $load]
            if {![dict get $run fired]} {
                error "liberty: the energy run of $cell from $related to $output at slew $slew, load $load does not fire, within the max_capacitance of $output"
            }
            set energy [dict get $run $phase]
            if {$energy <= 0} {
                error "liberty: the $phase energy of $cell from $related to $output at slew $slew, load $load is [format_number [expr {$energy * 1e15}]] fJ, which is not positive"
            }
            lappend values [expr {$energy * 1e12}]
        }
        lappend rows $values
    }
    return $rows
}

proc liberty::cell {cell figures vdd edge} {
    set info [cells::get $cell]
    set lines [list "cell (\"$cell\") \{" "  area : [format_number [area $cell]] ;" "  dont_use : true ;"]

    # Each output's max_capacitance, at which the pulse and transition runs
    # must have been made
    set limits [dict create]
    foreach output [dict get $info outputs] {
        dict set limits $output [results::max_capacitance $figures $cell $output $vdd]
    }
    results::check_loads $figures $cell $limits

    # Leakage of the spacer state, in which the outputs rest low
    set spacer [cells::spacer $cell]
    if {![dict exists $figures leakage $spacer]} {
        error "liberty: $cell has no leakage run in the all-low spacer state"
    }
    set values [dict get $figures leakage $spacer]
    foreach output [dict get $info outputs] {
        if {abs([dict get $values $output]) > 0.1 * $vdd} {
            error "liberty: $cell does not rest in its spacer state at the operating point ($output at [dict get $values $output] V)"
        }
    }
    lappend lines "  cell_leakage_power : [format_number [expr {[dict get $values power] * 1e9}]] ;"

    foreach {pin type} {VGND primary_ground VNB primary_ground VPB primary_power VPWR primary_power} {
        lappend lines "  pg_pin (\"$pin\") \{" "    pg_type : $type ;" "    voltage_name : \"$pin\" ;" "  \}"
    }

    foreach pin [dict get $info inputs] {
        set charges {}
        dict for {key farads} [dict get $figures capacitance] {
            if {[lindex $key 0] eq $pin} {
                lappend charges $farads
            }
        }
        if {![llength $charges]} {
            error "liberty: no capacitance run of $cell pin $pin"
        }
        set mean [expr {[tcl::mathop::+ {*}$charges] / [llength $charges] * 1e12}]
        set width [results::pin_pulse_width $figures $cell $pin $vdd]
        lappend lines "  pin (\"$pin\") \{" "    direction : input ;" "    capacitance : [format_number $mean] ;" \
            "    max_transition : [format_number [results::max_transition $figures $cell $pin $vdd $edge]] ;" \
            "    related_ground_pin : \"VGND\" ;" "    related_power_pin : \"VPWR\" ;" \
            "    timing () \{" "      related_pin : \"$pin\" ;" "      timing_type : min_pulse_width ;" \
            "      rise_constraint (\"scalar\") \{" "        values (\"[format_number [expr {$width * 1e-3}]]\") ;" "      \}" \
            "    \}" "  \}"
    }

    dict for {output function} [dict get $info functions] {
        set limit [dict get $limits $output]
        set loads [pulse_loads $cell $output $limit]
        lappend lines "  pin (\"$output\") \{" "    direction : output ;" "    function : \"([string map {{ } {}} $function])\" ;" \
            "    max_capacitance : [format_number $limit] ;" \
            "    related_ground_pin : \"VGND\" ;" "    related_power_pin : \"VPWR\" ;"
        foreach arc [dict get $info arcs] {
            lassign $arc related arc_output when
            if {$arc_output ne $output} {
                continue
            }
            set when [string map {{ } {}} $when]
            lappend lines "    timing () \{" "      related_pin : \"$related\" ;" "      timing_sense : positive_unate ;" \
                "      timing_type : combinational ;" "      when : \"$when\" ;" "      sdf_cond : \"[sdf $when]\" ;"
            foreach {name edge figure} {cell_rise rise delay rise_transition rise transition cell_fall fall delay fall_transition fall transition} {
                lappend lines {*}[indent [table $name delay_template [grid $figures $related $output $edge $figure 1e9]] 3]
            }
            lappend lines "    \}" "    internal_power () \{" "      related_pin : \"$related\" ;" "      when : \"$when\" ;"
            foreach {name phase} {rise_power fire fall_power reset} {
                lappend lines {*}[indent [table $name energy_template [energy_grid $cell $figures $related $output $phase $loads] $loads] 3]
            }
            lappend lines "    \}"
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    return $lines
}

proc liberty::sdf {when} {
    return [string map {& " && " | " || " ! "~"} $when]
}

proc liberty::write {corner_name output folder cells} {
    variable root
    set corner [corners::get [file join $root signoff skril.limits.toml] $corner_name]
    set vdd [dict get $corner vdd]
    # Liberty's process is a derating factor, which our corners leave at 1.
    set process 1
    set name skril__$corner_name

    set lines [list \
        "/* Generated by char/liberty.tcl from ngspice characterisation of the extracted cells: SKRIL at $corner_name. */" \
        "library (\"$name\") \{" \
        "  technology (\"cmos\") ;" \
        "  delay_model : \"table_lookup\" ;" \
        "  time_unit : \"1ns\" ;" \
        "  voltage_unit : \"1V\" ;" \
        "  current_unit : \"1mA\" ;" \
        "  leakage_power_unit : \"1nW\" ;" \
        "  pulling_resistance_unit : \"1kohm\" ;" \
        "  capacitive_load_unit (1, \"pf\") ;" \
        "  nom_process : $process ;" \
        "  nom_temperature : [dict get $corner temp] ;" \
        "  nom_voltage : $vdd ;" \
        "  operating_conditions (\"$corner_name\") \{" \
        "    process : $process ;" \
        "    temperature : [dict get $corner temp] ;" \
        "    voltage : $vdd ;" \
        "  \}" \
        "  default_operating_conditions : \"$corner_name\" ;" \
        "  voltage_map (\"VPWR\", $vdd) ;" \
        "  voltage_map (\"VPB\", $vdd) ;" \
        "  voltage_map (\"VGND\", 0) ;" \
        "  voltage_map (\"VNB\", 0) ;" \
        "  input_threshold_pct_rise : 50 ;" \
        "  input_threshold_pct_fall : 50 ;" \
        "  output_threshold_pct_rise : 50 ;" \
        "  output_threshold_pct_fall : 50 ;" \
        "  slew_lower_threshold_pct_rise : 20 ;" \
        "  slew_lower_threshold_pct_fall : 20 ;" \
        "  slew_upper_threshold_pct_rise : 80 ;" \
        "  slew_upper_threshold_pct_fall : 80 ;" \
        "  slew_derate_from_library : 1 ;" \
        "  default_max_transition : [format_number [lindex $cells::slews end]] ;" \
        "  lu_table_template (\"delay_template\") \{" \
        "    variable_1 : input_net_transition ;" \
        "    variable_2 : total_output_net_capacitance ;" \
        "    index_1 ([row $cells::slews]) ;" \
        "    index_2 ([row $cells::loads]) ;" \
        "  \}" \
        "  power_lut_template (\"energy_template\") \{" \
        "    variable_1 : input_transition_time ;" \
        "    variable_2 : total_output_net_capacitance ;" \
        "    index_1 ([row $cells::slews]) ;" \
        "    index_2 ([row $cells::loads]) ;" \
        "  \}" \
        "  power_lut_template (\"input_energy_template\") \{" \
        "    variable_1 : input_transition_time ;" \
        "    index_1 ([row $cells::slews]) ;" \
        "  \}"]

    # Every cell's transition runs used the narrowest loop width of the
    # cells written here, which the limits bench reads back.
    set edge [deck::edge_slew $corner]
    set all [dict create]
    set loops [dict create]
    set stretchers [dict create]
    foreach cell $cells {
        set path [file join $folder $cell $corner_name results.txt]
        if {[cells::is_stretch $cell]} {
            set figures [stretch::read $path $cell $vdd]
            if {[dict get $figures corner] ne $corner_name} {
                error "liberty: $path holds the corner [dict get $figures corner], not $corner_name"
            }
            dict set stretchers $cell $figures
            continue
        }
        set figures [results::read $path $cell $vdd]
        set transitions [file join $folder $cell $corner_name transitions.txt]
        set searched [results::read $transitions $cell $vdd]
        foreach name [list $path $transitions] read [list $figures $searched] {
            if {[dict get $read corner] ne $corner_name} {
                error "liberty: $name holds the corner [dict get $read corner], not $corner_name"
            }
        }
        foreach key {transitions limits test_pulse} {
            dict set figures $key [dict get $searched $key]
        }
        dict set all $cell $figures
        dict set loops $cell [results::loop_width $figures $cell]
    }
    set width [results::test_pulse_width [dict values $loops]]
    dict for {cell figures} $all {
        set used [dict get $figures test_pulse]
        if {$used eq "" || [dict get $used width] != $width} {
            error "liberty: the transition runs of $cell used a test pulse of [expr {$used eq "" ? "no" : [dict get $used width]}] ps, not $width ps, the narrowest loop width of the cells written here"
        }
    }

    dict for {cell loop} $loops {
        lappend lines "  /* Loop width of $cell: [format %.1f $loop] ps at half swing. */"
    }
    lappend lines "  /* Each max_transition run pulses its inputs $width ps wide at half swing, the narrowest loop width above. */"
    foreach cell $cells {
        if {[dict exists $all $cell]} {
            lappend lines {*}[indent [cell $cell [dict get $all $cell] $vdd $edge] 1]
        } else {
            lappend lines {*}[indent [stretch::liberty_cell $cell [dict get $stretchers $cell]] 1]
        }
    }
    lappend lines "\}"

    file mkdir [file dirname $output]
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER OUTPUT RESULTS_FOLDER CELL ..."
        exit 2
    }
    if {[catch {liberty::write [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]} {
        puts stderr $message
        exit 1
    }
}
