# Holds each cell's Liberty power model to its pulse and margin bench, since
# signoff's [models] differs leaves energy and leakage to us. At the bench's
# slew and load, the arc with the greatest rise plus fall energy must match
# the bench's costliest evaluation phase by phase, and its sum with the
# load's C V2 must match energy_fj. cell_leakage_power must match leak_pw at
# every corner, and OpenSTA's report_power of a one-cell netlist, given the
# bench's activity, must match the bench's mean power at the typical corner.
# The stretcher's set and release energies, with the falls of A and D and
# the load's C V2, must match its bench's energy_fj, and its release delay
# from D the bench's.
#
#   tclsh char/power.tcl LIBERTY_FOLDER VALUES CELL ...

set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]
source [file join $here corners.tcl]
source [file join $here verilog.tcl]
source [file join $here .. benches bench.tcl]

namespace eval power {
    variable root [file dirname $::here]

    # Largest departure of each figure from the bench's, as a share of the
    # bench's.
    variable limits {
        rise_power 0.10
        fall_power 0.10
        energy 0.10
        leakage 0.10
        report_power 0.20
        release 0.15
    }

    variable typical tt_025C_1v80

    # The chain bench's calibration stage is driven as the pulse bench drives
    # the code that fires the deepest path, so its energy must come within
    # this share of that code's energy_code*_fj at the typical corner.
    variable chain_limit 0.05
}

# Figures by row and corner from signoff's values.csv.
proc power::values {path} {
    if {![file readable $path]} {
        error "power: cannot read $path; run signoff first"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "power: $path does not start with signoff's header"
    }
    set found [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "power: line $number of $path has [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "power: $path gives $row at $where as '$value'"
        }
        dict set found $row $where $value
    }
    return $found
}

proc power::figure {values cell name corner} {
    set row ${cell}_$name
    if {![dict exists $values $row $corner]} {
        error "power: signoff's values give no $row at $corner"
    }
    return [dict get $values $row $corner]
}

# The trimmed lines of one pin of one cell in a Liberty file, with
# continued lines joined.
proc power::pin_lines {path cell output} {
    if {![file readable $path]} {
        error "power: cannot read the Liberty $path"
    }
    set handle [open $path]
    set text [string map {"\\\n" " "} [read $handle]]
    close $handle
    set lines {}
    set inside 0
    set pin ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^cell\s*\("([^"]+)"\)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            set pin ""
        } elseif {$inside && [regexp {^pin\s*\("([^"]+)"\)} $line -> pin]} {
        } elseif {$inside && $pin eq $output} {
            lappend lines $line
        }
    }
    return $lines
}

# {related when {rise_power table fall_power table}} of one output pin of a
# cell. In the kit's files the related pin and the when of an internal_power
# group may come after its tables, so a group is read whole before it is
# filed. Each table must carry its own index lines, as ours and the kit's do.
proc power::energy_tables {path cell output} {
    set found [dict create]
    set group ""
    set table ""
    set index_1 {}
    set index_2 {}
    foreach line [pin_lines $path $cell $output] {
        if {[regexp {^internal_power\s*\(} $line]} {
            set group [dict create related "" when ""]
        } elseif {$group eq ""} {
            continue
        } elseif {[regexp {^related_pin\s*:\s*"([^"]+)"} $line -> related]} {
            dict set group related $related
        } elseif {[regexp {^when\s*:\s*"([^"]+)"} $line -> when]} {
            dict set group when $when
        } elseif {[regexp {^(rise_power|fall_power)\s*\(} $line -> table]} {
            set index_1 {}
            set index_2 {}
        } elseif {[set grid [verilog::table_line $line index_1 index_2]] ne "" && $table ne ""} {
            if {![llength $index_1] || ![llength $index_2]} {
                error "power: the $table table of $cell pin $output in $path gives no index of its own"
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

# The cell's cell_leakage_power in W, from a Liberty whose unit is 1nW.
proc power::leakage {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {leakage_power_unit\s*:\s*"1nW"} $text]} {
        error "power: $path does not give leakage in nW"
    }
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^cell\s*\("([^"]+)"\)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {$inside && [regexp {^cell_leakage_power\s*:\s*(\S+)\s*;$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "power: the cell_leakage_power of $cell in $path is '$value'"
            }
            return [expr {$value * 1e-9}]
        }
    }
    error "power: $path gives $cell no cell_leakage_power"
}

# The arc whose rise plus fall energy at slew and load is the greatest, as
# {related output rise fall} in J.
proc power::costliest {path cell slew load} {
    set best {}
    foreach output [dict get [cells::get $cell] outputs] {
        dict for {related groups} [energy_tables $path $cell $output] {
            dict for {when tables} $groups {
                set rise [expr {[verilog::lookup [dict get $tables rise_power] $slew $load] * 1e-12}]
                set fall [expr {[verilog::lookup [dict get $tables fall_power] $slew $load] * 1e-12}]
                if {$best eq "" || $rise + $fall > [lindex $best 2] + [lindex $best 3]} {
                    set best [list $related $output $rise $fall]
                }
            }
        }
    }
    if {$best eq ""} {
        error "power: $path gives $cell no internal_power tables"
    }
    return $best
}

# One judged item: the model's figure against the bench's, within the
# figure's share or the limit given.
proc power::item {name cell corner model bench unit scale {limit ""}} {
    variable limits
    if {$limit eq ""} {
        set limit [dict get $limits $name]
    }
    if {$bench <= 0} {
        set pass 0
        set ratio Inf
    } else {
        set ratio [expr {$model / $bench}]
        set pass [expr {abs($ratio - 1) <= $limit}]
    }
    return [dict create name $cell/$corner/$name model [expr {$model * $scale}] bench [expr {$bench * $scale}] \
        unit $unit ratio $ratio limit $limit pass $pass]
}

# The one-cell netlist that OpenSTA reads.
proc power::netlist {cell path} {
    set info [cells::get $cell]
    set pins [concat [dict get $info inputs] [dict get $info outputs]]
    set lines [list "module top ([join $pins {, }]);"]
    lappend lines "  input [join [dict get $info inputs] {, }];" "  output [join [dict get $info outputs] {, }];"
    lappend lines "  $cell cell ([join [lmap pin $pins {string cat .$pin ($pin)}] {, }]);" endmodule
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# OpenSTA's total power of one cell in W, given the bench's slew, load and
# activity. OpenSTA takes a density in transitions per library time unit,
# which is 1 ns in our Liberty.
proc power::report_power {liberty cell params folder} {
    file mkdir $folder
    netlist $cell [file join $folder top.v]
    set activity [bench::activity $cell]
    set span [expr {[dict get $activity evals] * [dict get $params t_period] * 1e9}]
    set info [cells::get $cell]
    set lines [list \
        "read_liberty [file normalize $liberty]" \
        "read_verilog [file normalize [file join $folder top.v]]" \
        "link_design top" \
        "set_load [expr {[dict get $params c_load] * 1e12}] \[get_ports {[dict get $info outputs]}\]" \
        "set_input_transition [expr {[dict get $params t_edge] * 0.6 / 0.8 * 1e9}] \[all_inputs\]"]
    dict for {pin pulses} [dict get $activity pulses] {
        set density [expr {2.0 * $pulses / $span}]
        set duty [expr {$pulses * [dict get $params w_in] * 1e9 / $span}]
        if {[lsearch -exact [dict get $info inputs] $pin] >= 0} {
            lappend lines "set_power_activity -input_ports \[get_ports $pin\] -density $density -duty $duty"
        } else {
            lappend lines "set_power_activity -pins \[get_pins cell/$pin\] -density $density -duty $duty"
        }
    }
    lappend lines "report_power -digits 6" "puts \"power script end\""
    set script [file join $folder power.tcl]
    set handle [open $script w]
    puts $handle [join $lines \n]
    close $handle
    set log [file join $folder sta.log]
    if {[catch {exec sta -no_init -exit $script > $log 2>@1} message]} {
        error "power: sta failed on $cell ($message); see $log"
    }
    return [total_power $log]
}

# The total of report_power's Total row, from a log that ran to its end.
proc power::total_power {log} {
    if {![file readable $log]} {
        error "power: no OpenSTA log at $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^power script end$} $text]} {
        error "power: OpenSTA stopped short; see $log"
    }
    set rows [regexp -all -inline -line {^Total\s.*$} $text]
    if {[llength $rows] != 1} {
        error "power: $log has [llength $rows] Total rows of report_power, not one"
    }
    set words [lrange [lindex $rows 0] 1 end]
    if {[llength $words] != 5 || ![string match *% [lindex $words 4]]} {
        error "power: cannot read the Total row '[lindex $rows 0]' in $log"
    }
    foreach word [lrange $words 0 3] {
        if {![string is double -strict $word]} {
            error "power: cannot read the Total row '[lindex $rows 0]' in $log"
        }
    }
    return [lindex $words 3]
}

# The bench's point at a corner: its params and vdd, its slew (20 to 80%,
# ns) and load (pF), and the load's C V2 (J).
proc power::bench_point {corner} {
    variable root
    set settings [corners::get [file join $root signoff skril.limits.toml] $corner]
    set params [dict get $settings params]
    set vdd [dict get $settings vdd]
    return [dict create params $params vdd $vdd \
        slew [expr {[dict get $params t_edge] * 0.6 / 0.8 * 1e9}] \
        load [expr {[dict get $params c_load] * 1e12}] \
        load_energy [expr {[dict get $params c_load] * $vdd * $vdd}]]
}

# Every item of one cell at one corner, each with its verdict.
proc power::check {cell corner liberty values folder} {
    variable typical
    set point [bench_point $corner]
    dict with point {}

    set items {}
    lassign [costliest $liberty $cell $slew $load] related output rise fall
    lappend items [item rise_power $cell $corner $rise [expr {[figure $values $cell energy_fire_fj $corner] * 1e-15}] fJ 1e15]
    lappend items [item fall_power $cell $corner $fall [expr {[figure $values $cell energy_reset_fj $corner] * 1e-15}] fJ 1e15]
    lappend items [item energy $cell $corner [expr {$rise + $fall + $load_energy}] [expr {[figure $values $cell energy_fj $corner] * 1e-15}] fJ 1e15]
    lappend items [item leakage $cell $corner [leakage $liberty $cell] [expr {[figure $values $cell leak_pw $corner] * 1e-12}] pW 1e12]
    if {$corner eq $typical} {
        set total [report_power $liberty $cell $params [file join $folder $cell $corner]]
        lappend items [item report_power $cell $corner $total [expr {[figure $values $cell power_uw $corner] * 1e-6}] uW 1e6]
    }
    if {$corner eq $typical} {
        lappend items [chain_check $values $cell $corner]
    }
    return $items
}

# One table of one internal_power or timing group of a pin, the group chosen
# by its related pin, as {index_1 index_2 grid}.
proc power::pin_table {path cell output related table} {
    set group ""
    set name ""
    set index_1 {}
    set index_2 {}
    foreach line [pin_lines $path $cell $output] {
        if {[regexp {^(internal_power|timing)\s*\(} $line]} {
            set group ""
            set name ""
        } elseif {[regexp {^related_pin\s*:\s*"([^"]+)"} $line -> group]} {
        } elseif {[regexp {^([a-z_]+)\s*\("[a-z_]+"\)\s*\{} $line -> name]} {
            set index_1 {}
            set index_2 {}
        } elseif {$group eq $related && $name eq $table && [set grid [verilog::table_line $line index_1 index_2]] ne ""} {
            if {![llength $index_1] || ![llength $index_2]} {
                error "power: the $table table of $cell pin $output in $path gives no index of its own"
            }
            return [list $index_1 $index_2 $grid]
        }
    }
    error "power: $path gives $cell pin $output no $table table related to $related"
}

# The fall_power of an input pin's own internal_power, a table over slew
# alone, at one slew.
proc power::input_energy {path cell pin slew} {
    set inside 0
    set index_1 {}
    set index_2 {}
    foreach line [pin_lines $path $cell $pin] {
        if {[regexp {^fall_power\s*\(} $line]} {
            set inside 1
        } elseif {$inside && [set grid [verilog::table_line $line index_1 index_2]] ne ""} {
            set row [lindex $grid 0]
            if {[llength $grid] != 1 || [llength $row] != [llength $index_1] || [llength $index_1] < 2} {
                error "power: the fall_power table of $cell pin $pin in $path is not one row over its slews"
            }
            lassign [verilog::bracket $index_1 $slew] at share
            return [expr {((1 - $share) * [lindex $row $at] + $share * [lindex $row [expr {$at + 1}]]) * 1e-12}]
        }
    }
    error "power: $path gives $cell pin $pin no fall_power of its own"
}

# The stretcher's items: a set from A and a release from D, the falls of A
# and D that follow them, and the load's C V2, against the bench's
# energy_fj, and the release from D against the bench's, at the bench's slew
# and load.
proc power::stretch_check {cell corner liberty values} {
    set point [bench_point $corner]
    dict with point {}
    set output [lindex [dict get [cells::get $cell] outputs] 0]
    set set_energy [expr {[verilog::lookup [pin_table $liberty $cell $output A rise_power] $slew $load] * 1e-12}]
    set release_energy [expr {[verilog::lookup [pin_table $liberty $cell $output D fall_power] $slew $load] * 1e-12}]
    set falls [expr {[input_energy $liberty $cell A $slew] + [input_energy $liberty $cell D $slew]}]
    set release [expr {[verilog::lookup [pin_table $liberty $cell $output D cell_fall] $slew $load] * 1e-9}]
    return [list \
        [item energy $cell $corner [expr {$set_energy + $release_energy + $falls + $load_energy}] [expr {[figure $values $cell energy_fj $corner] * 1e-15}] fJ 1e15] \
        [item leakage $cell $corner [leakage $liberty $cell] [expr {[figure $values $cell leak_pw $corner] * 1e-12}] pW 1e12] \
        [item release $cell $corner $release [expr {[figure $values $cell release_d_ps $corner] * 1e-12}] ps 1e12]]
}

# The chain bench's calibration stage against the pulse bench's energy of the
# same code, both from signoff's values. Each bench builds its own deck, so
# this ties the chain's stage energies to the figures that the Liberty is
# held to.
proc power::chain_check {values cell corner} {
    variable chain_limit
    set code [join [bench::deepest_code $cell] {}]
    set chain [figure $values $cell chain_check_fj $corner]
    set bench [figure $values $cell energy_code${code}_fj $corner]
    return [item chain_check $cell $corner $chain $bench fJ 1 $chain_limit]
}

# library:miss rows of the pending list, by item.
proc power::listed {path} {
    if {![file readable $path]} {
        error "power: cannot read the pending list $path"
    }
    set handle [open $path]
    set rows [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^library:miss:(\S+)\s+(.*)$} $line -> item reason]} {
            dict set rows $item $reason
        }
    }
    close $handle
    return $rows
}

# Prints every item and returns how many fail: a miss not in the pending
# list, or a listed row under which nothing fails any more.
proc power::report {items listed} {
    set failed 0
    foreach item $items {
        set name [dict get $item name]
        set key power/$name
        set text [format "%-40s model %10.4g %s  bench %10.4g %s  ratio %.3f  limit %.0f%%" $name \
            [dict get $item model] [dict get $item unit] [dict get $item bench] [dict get $item unit] \
            [dict get $item ratio] [expr {[dict get $item limit] * 100}]]
        if {[dict get $item pass]} {
            if {[dict exists $listed $key]} {
                puts "$text  pass, but listed: drop library:miss:$key"
                incr failed
            } else {
                puts "$text  pass"
            }
        } elseif {[dict exists $listed $key]} {
            puts "$text  listed miss"
        } else {
            puts "$text  FAIL"
            incr failed
        }
    }
    return $failed
}

proc power::main {liberty_folder values_path cells} {
    variable root
    set values [values $values_path]
    set listed [listed [file join $root signoff pending]]
    set items {}
    foreach cell $cells {
        foreach corner [dict keys [corners::read [file join $root signoff skril.limits.toml]]] {
            set liberty [file join $liberty_folder skril__$corner.lib]
            if {[cells::is_stretch $cell]} {
                lappend items {*}[stretch_check $cell $corner $liberty $values]
            } else {
                lappend items {*}[check $cell $corner $liberty $values [file join $root build power]]
            }
        }
    }
    set failed [report $items $listed]
    puts "power: [llength $items] items, $failed failed"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/power.tcl LIBERTY_FOLDER VALUES CELL ..."
        exit 2
    }
    if {[catch {power::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
