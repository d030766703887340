# Liberty for one corner from the cells' results files.
#
#   tclsh char/liberty.tcl CORNER OUTPUT RESULTS_FOLDER CELL ...
#
# RESULTS_FOLDER holds CELL/CORNER/results.txt. Areas come from the LEF built
# in build/lef.

set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]
source [file join $here corners.tcl]
source [file join $here results.tcl]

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

# Liberty's form of a vector: A&!A_N&B&!B_N.
proc liberty::condition {vector} {
    set terms {}
    dict for {pin level} $vector {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc liberty::table {name template rows} {
    set lines [list "$name (\"$template\") \{" "  index_1 ([row $cells::slews]) ;" "  index_2 ([row $cells::loads]) ;"]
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

proc liberty::cell {cell figures vdd} {
    set info [cells::get $cell]
    set lines [list "cell (\"$cell\") \{" "  area : [format_number [area $cell]] ;" "  dont_use : true ;"]

    # Leakage per legal state, each held at its function's levels
    set spacer {}
    foreach vector [cells::legal_vectors $cell] {
        if {![dict exists $figures leakage $vector]} {
            error "liberty: no leakage run of $cell in state [condition $vector]"
        }
        set values [dict get $figures leakage $vector]
        dict for {output function} [dict get $info functions] {
            set level [expr {[cells::evaluate $function $vector] * $vdd}]
            if {abs([dict get $values $output] - $level) > 0.1 * $vdd} {
                error "liberty: $cell lost its state [condition $vector] at the operating point ($output at [dict get $values $output] V)"
            }
        }
        set power [expr {[dict get $values power] * 1e9}]
        if {[lsearch -exact [dict values $vector] 1] < 0} {
            set spacer $power
        }
        lappend lines "  leakage_power () \{" "    when : \"[condition $vector]\" ;" "    value : [format_number $power] ;" "  \}"
    }
    if {$spacer eq ""} {
        error "liberty: $cell has no leakage run in the all-low spacer state"
    }
    lappend lines "  cell_leakage_power : [format_number $spacer] ;"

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
        set arc [lsearch -inline -index 0 [dict get $info arcs] $pin]
        set width [results::pulse_width $figures $pin [lindex $arc 1] $vdd]
        lappend lines "  pin (\"$pin\") \{" "    direction : input ;" "    capacitance : [format_number $mean] ;" \
            "    max_transition : [format_number [lindex $cells::slews end]] ;" \
            "    related_ground_pin : \"VGND\" ;" "    related_power_pin : \"VPWR\" ;" \
            "    timing () \{" "      related_pin : \"$pin\" ;" "      timing_type : min_pulse_width ;" \
            "      rise_constraint (\"scalar\") \{" "        values (\"[format_number [expr {$width * 1e-3}]]\") ;" "      \}" \
            "    \}" "  \}"
    }

    dict for {output function} [dict get $info functions] {
        lappend lines "  pin (\"$output\") \{" "    direction : output ;" "    function : \"([string map {{ } {}} $function])\" ;" \
            "    max_capacitance : [format_number [lindex $cells::loads end]] ;" \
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
            foreach {name edge} {rise_power rise fall_power fall} {
                lappend lines {*}[indent [table $name energy_template [grid $figures $related $output $edge energy 1e12]] 3]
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
        "  \}"]

    foreach cell $cells {
        set path [file join $folder $cell $corner_name results.txt]
        set figures [results::read $path $cell $vdd]
        if {[dict get $figures corner] ne $corner_name} {
            error "liberty: $path holds the corner [dict get $figures corner], not $corner_name"
        }
        lappend lines {*}[indent [cell $cell $figures $vdd] 1]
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
