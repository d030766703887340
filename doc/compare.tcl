# Our cells beside the nearest sky130hs cells, from both typical Liberty files
# and the figures of our pulse benches in signoff's values.csv.
#
#   tclsh doc/compare.tcl OUR_LIBERTY HS_LIBERTY VALUES OUTPUT

set here [file dirname [file normalize [info script]]]
source [file join $here .. char verilog.tcl]

namespace eval compare {
    # The datasheets' point: 30 ps input slew (20 to 80%) into 2 fF.
    variable slew 0.03
    variable load 0.002

    # {our cell, the hs cell, the arc compared, the hs arc's side state}
    variable pairs {
        {srdr_and2_1 sky130_fd_sc_hs__and2_1 A X (B)}
    }

    variable corner tt_025C_1v80
    variable vdd 1.8
}

# {related when {rise_power table fall_power table}} of one output pin of a
# kit cell. In the kit's files the related pin and the when of an
# internal_power group may come after its tables, so a group is read whole
# before it is filed.
proc compare::energy_tables {path cell output} {
    set handle [open $path]
    set text [string map {"\\\n" " "} [read $handle]]
    close $handle
    set found [dict create]
    set inside 0
    set group ""
    set table ""
    set index_1 {}
    set index_2 {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^cell\s*\("([^"]+)"\)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            set pin ""
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^pin\s*\("([^"]+)"\)} $line -> pin]} {
            continue
        }
        if {$pin ne $output} {
            continue
        }
        if {[regexp {^internal_power\s*\(} $line]} {
            set group [dict create related "" when ""]
        } elseif {$group eq ""} {
            continue
        } elseif {[regexp {^related_pin\s*:\s*"([^"]+)"} $line -> related]} {
            dict set group related $related
        } elseif {[regexp {^when\s*:\s*"([^"]+)"} $line -> when]} {
            dict set group when $when
        } elseif {[regexp {^(rise_power|fall_power)\s*\(} $line -> table]} {
        } elseif {[regexp {^index_1\s*\("([^"]+)"\)} $line -> values]} {
            set index_1 [split [string map {{ } {}} $values] ,]
        } elseif {[regexp {^index_2\s*\("([^"]+)"\)} $line -> values]} {
            set index_2 [split [string map {{ } {}} $values] ,]
        } elseif {$table ne "" && [regexp {^values\s*\((.*)\)\s*;$} $line -> rows]} {
            set grid {}
            foreach {- row} [regexp -all -inline {"([^"]+)"} $rows] {
                lappend grid [split [string map {{ } {}} $row] ,]
            }
            dict set group $table [list $index_1 $index_2 $grid]
            set table ""
        }
        if {$group ne "" && [dict exists $group rise_power] && [dict exists $group fall_power] && [dict get $group related] ne "" && [dict get $group when] ne ""} {
            dict set found [dict get $group related] [dict get $group when] [dict filter $group key *_power]
            set group ""
        }
    }
    return $found
}

# Figures at a corner from signoff's values.csv, by row name.
proc compare::values {path corner} {
    if {![file readable $path]} {
        error "compare: cannot read $path; run signoff first"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "compare: $path does not start with signoff's header"
    }
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        if {$where eq $corner} {
            if {![string is double -strict $value]} {
                error "compare: $path gives $row at $corner as '$value'"
            }
            dict set found $row $value
        }
    }
    return $found
}

# Area, leakage and input capacitance of each cell, read line by line.
proc compare::figures {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [dict create]
    set cell ""
    set pin ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^cell\s*\("([^"]+)"\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^pin\s*\("([^"]+)"\)} $line -> pin]} {
        } elseif {$cell ne "" && [regexp {^area\s*:\s*([0-9.eE+-]+)} $line -> value]} {
            dict set found $cell area $value
        } elseif {$cell ne "" && [regexp {^cell_leakage_power\s*:\s*([0-9.eE+-]+)} $line -> value]} {
            dict set found $cell leakage $value
        } elseif {$cell ne "" && $pin ne "" && [regexp {^capacitance\s*:\s*([0-9.eE+-]+)} $line -> value]} {
            dict set found $cell capacitance $pin $value
        }
    }
    return $found
}

proc compare::write {ours kit values_path output} {
    variable slew
    variable load
    variable pairs
    variable corner
    variable vdd
    set our_tables [verilog::read_liberty $ours]
    set kit_tables [verilog::read_liberty $kit]
    set our_figures [figures $ours]
    set kit_figures [figures $kit]

    set lines [list \
        "<!-- Generated by doc/compare.tcl from [file tail $ours], [file tail $kit] and [file tail $values_path]. -->" \
        "# SKRIL cells beside sky130hs" "" \
        "Typical corner, 30 ps input slew (20 to 80%) and 2 fF load. The evaluation delay is the rising arc of the SRDR cell and the self-reset delay its falling arc after the input falls. Leakage is the all-low spacer state for SKRIL and the kit's cell figure for hs." \
        "" \
        "| cell | area (um2) | input capacitance (fF) | rise delay (ps) | fall delay (ps) | leakage (nW) |" \
        "|---|---|---|---|---|---|"]
    foreach pair $pairs {
        lassign $pair our_cell kit_cell input pin
        foreach {cell tables figures} [list $our_cell $our_tables $our_figures $kit_cell $kit_tables $kit_figures] {
            foreach key [list "$cell $pin $input cell_rise" "$cell $pin $input cell_fall" "$cell area" "$cell leakage" "$cell capacitance $input"] {
                if {![dict exists [expr {[string match *cell_* $key] ? $tables : $figures}] {*}$key]} {
                    error "compare: no [lrange $key 1 end] of $cell"
                }
            }
            set rise [verilog::lookup [dict get $tables $cell $pin $input cell_rise] $slew $load]
            set fall [verilog::lookup [dict get $tables $cell $pin $input cell_fall] $slew $load]
            lappend lines [format "| %s | %.2f | %.2f | %.1f | %.1f | %.3g |" $cell [dict get $figures $cell area] \
                [expr {[dict get $figures $cell capacitance $input] * 1e3}] [expr {$rise * 1e3}] [expr {$fall * 1e3}] \
                [dict get $figures $cell leakage]]
        }
    }
    # Pulse operation
    set values [values $values_path $corner]
    lappend lines "" "## Pulse operation" "" \
        "Typical corner. The SKRIL figures are those of the cell's pulse bench in the signoff run that wrote [file tail $values_path]: the supply energy over one 2 ns period of its worst complete code with 2 fF on each rail, the narrowest output pulse and the longest evaluation delay for a 150 ps input with 30 ps edges (10 to 90%), and the spacer-state leakage. The hs energy is one full output pulse of a static gate: its internal rise and fall energy at the point above plus C V2 of the load." \
        "" \
        "| cell | energy per evaluation (fJ) | output width (ps) | evaluation delay (ps) | leakage (pW) |" \
        "|---|---|---|---|---|"
    foreach pair $pairs {
        lassign $pair our_cell kit_cell input pin when
        foreach name {energy_fj width_ps delay_ps leak_pw} {
            if {![dict exists $values ${our_cell}_$name]} {
                error "compare: $values_path has no ${our_cell}_$name at $corner"
            }
        }
        lappend lines [format "| %s | %.1f | %.0f | %.0f | %.1f |" $our_cell [dict get $values ${our_cell}_energy_fj] \
            [dict get $values ${our_cell}_width_ps] [dict get $values ${our_cell}_delay_ps] [dict get $values ${our_cell}_leak_pw]]

        set energy [energy_tables $kit $kit_cell $pin]
        if {![dict exists $energy $input $when]} {
            error "compare: $kit_cell has no internal power of $pin from $input when $when"
        }
        set pulse [expr {[verilog::lookup [dict get $energy $input $when rise_power] $slew $load] \
            + [verilog::lookup [dict get $energy $input $when fall_power] $slew $load] + $load * $vdd * $vdd}]
        set rise [verilog::lookup [dict get $kit_tables $kit_cell $pin $input cell_rise] $slew $load]
        lappend lines [format "| %s | %.1f | | %.0f | %.1f |" $kit_cell [expr {$pulse * 1e3}] [expr {$rise * 1e3}] \
            [expr {[dict get $kit_figures $kit_cell leakage] * 1e3}]]
    }

    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh doc/compare.tcl OUR_LIBERTY HS_LIBERTY VALUES OUTPUT"
    exit 2
}
if {[catch {compare::write {*}$argv} message]} {
    puts stderr $message
    exit 1
}
