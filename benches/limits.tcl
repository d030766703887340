# The load and pulse limits that a corner's Liberty gives a cell, tried in a
# second simulation of the extracted netlist. signoff runs this once for each
# corner. Every complete code runs into each output's max_capacitance on the
# specification's pulse, then on the Liberty's test pulse with each input at
# its max_transition (alone, and with the whole code at its limits). Each
# input's narrowest firing pulse is scanned into the same loads, and the loop
# width is taken again at each input's min_pulse_width into the lightest load.
#
#   tclsh benches/limits.tcl CELL

set here [file dirname [file normalize [info script]]]
source [file join $here gen.tcl]
source [file join $here measure.tcl]
source [file join [file dirname $here] char deck.tcl]

namespace eval limits {}

# Capacitance, max_capacitance, max_transition and min_pulse_width of every
# pin of a cell in one of our Liberty files, which give one statement a line.
# Loads stay in pF, slews in ns, and widths come back in ps. The pin named "" holds the
# max_transition runs' test pulse and the cell's loop width, both in ps, from
# the comments that the Liberty writer puts before the cells.
proc limits::liberty {path cell} {
    if {![file readable $path]} {
        error "limits: cannot read the Liberty $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set pins [dict create]
    set loops [dict create]
    set test_pulse ""
    set current ""
    set pin ""
    set width 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^/\* Loop width of (\S+): ([0-9.]+) ps at half swing\. \*/$} $line -> named value]} {
            dict set loops $named $value
            continue
        }
        if {[regexp {^/\* Each max_transition run pulses its inputs ([0-9]+) ps wide at half swing} $line -> value]} {
            set test_pulse $value
            continue
        }
        if {[regexp {^cell \("([^"]+)"\)} $line -> current]} {
            continue
        }
        if {$current ne $cell} {
            continue
        }
        if {[regexp {^pin \("([^"]+)"\)} $line -> pin]} {
            dict set pins $pin {}
            set width 0
        } elseif {[string match "timing () *" $line]} {
            set width 0
        } elseif {$line eq "timing_type : min_pulse_width ;"} {
            set width 1
        } elseif {$width && [regexp {^values \("([^"]*)"\) ;$} $line -> value]} {
            dict set pins $pin min_pulse_width [number $path $cell $pin min_pulse_width $value 1e3]
            set width 0
        } elseif {$pin ne "" && [regexp {^(capacitance|max_capacitance|max_transition) : (\S+) ;$} $line -> name value]} {
            dict set pins $pin $name [number $path $cell $pin $name $value 1]
        }
    }
    if {$test_pulse eq "" || ![dict exists $loops $cell]} {
        error "limits: $path gives no [expr {$test_pulse eq "" ? "test pulse of the max_transition runs" : "loop width of $cell"}]"
    }
    dict set pins "" test_pulse $test_pulse
    dict set pins "" loop_width [dict get $loops $cell]
    return $pins
}

proc limits::number {path cell pin name value scale} {
    if {![string is double -strict $value] || $value <= 0} {
        error "limits: the $name of $cell pin $pin in $path is '$value'"
    }
    return [expr {$value * $scale}]
}

proc limits::get {pins cell pin name} {
    if {![dict exists $pins $pin $name]} {
        error "limits: the Liberty gives no $name of $cell pin $pin"
    }
    return [dict get $pins $pin $name]
}

# The code runs, each {name code pulses} with the PWL points, in s, of each
# pulsed input: every complete code on the specification's pulse, then on
# the test pulse with each of its inputs at its max_transition and the
# others at the specification's edges, and with all of them at their limits.
proc limits::runs {cell pins params} {
    set vdd [dict get $params vdd]
    set edge_ramp [expr {[dict get $params t_edge] / 0.8}]
    set edge_slew [expr {$edge_ramp * 0.6}]
    set width [expr {[get $pins $cell "" test_pulse] * 1e-12}]
    set lead $cells::lead
    set runs {}
    foreach code [cells::codes $cell] {
        set name code[join $code {}]
        set pulsed [cells::high [cells::vector $cell $code]]
        set slews [dict create]
        set longest 0
        foreach pin $pulsed {
            dict set slews $pin [expr {[get $pins $cell $pin max_transition] * 1e-9}]
            set longest [expr {max($longest, [deck::ramp_of_slew [dict get $slews $pin]])}]
        }
        set cross [expr {$lead + $longest / 2}]

        set points [dict create]
        foreach pin $pulsed {
            dict set points $pin [deck::pulse $vdd $lead $edge_ramp [dict get $params w_in]]
        }
        lappend runs [list edge_$name $code $points]
        foreach pin $pulsed {
            set points [dict create]
            foreach other $pulsed {
                set slew [expr {$other eq $pin ? [dict get $slews $pin] : $edge_slew}]
                dict set points $other [deck::output_pulse $vdd $cross $slew $width]
            }
            lappend runs [list alone_[bench::node $pin]_$name $code $points]
        }
        set points [dict create]
        foreach pin $pulsed {
            dict set points $pin [deck::output_pulse $vdd $cross [dict get $slews $pin] $width]
        }
        lappend runs [list together_$name $code $points]
    }
    return $runs
}

# Loop runs, each {name pin output side}: the arc's input at its
# min_pulse_width with its side inputs held, into the lightest table load.
proc limits::loop_runs {cell} {
    set runs {}
    foreach arc [dict get [bench::get $cell] arcs] {
        lassign $arc related output
        set side [lindex [cells::side_states $cell $arc] 0]
        lappend runs [list loop_[bench::arc_name $cell $arc] $related $output $side]
    }
    return $runs
}

proc limits::write {cell pins params header netlist path} {
    set info [bench::get $cell]
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    set period [dict get $params t_period]
    set vdd [dict get $params vdd]
    set lead $cells::lead

    set lines [list \
        "* ${cell}_limits: the Liberty's load and pulse limits, written by benches/limits.tcl" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "" \
        {*}[gen::scan_parameters] \
        "" "vpwr vpwr 0 {vdd}" "vgnd vgnd 0 0"]
    foreach pin $inputs {
        lappend lines "[gen::source_name $pin] [bench::node $pin] 0 pwl(0 0 1 0)"
    }
    lappend lines [gen::instance $cell [gen::ports $cell $netlist]]
    foreach pin $outputs {
        lappend lines "cload_[bench::node $pin] [bench::node $pin] 0 [format %.6g [expr {[get $pins $cell $pin max_capacitance] * 1e-12}]]"
    }
    lappend lines "" .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"

    foreach run [runs $cell $pins $params] {
        lassign $run name code pulses
        lappend lines "* $name"
        foreach pin $inputs {
            set points [expr {[dict exists $pulses $pin] ? [dict get $pulses $pin] : {0 0 1 0}}]
            lappend lines [gen::alter $pin [lmap value $points {format %.6g $value}]]
        }
        lappend lines "tran $cells::step [format %.6g $period]" \
            "wrdata $name [join [bench::scan_columns $cell] { }]"
    }
    lappend lines {*}[gen::scan_lines $cell [bench::input_scans $cell]]

    # The loop runs, at the lightest table load
    foreach pin $outputs {
        lappend lines "alter cload_[bench::node $pin] = [format %.6g [expr {$deck::light_load * 1e-12}]]"
    }
    set ramp [expr {[dict get $params t_edge] / 0.8}]
    foreach run [loop_runs $cell] {
        lassign $run name related output side
        lappend lines "* $name"
        set width [expr {[get $pins $cell $related min_pulse_width] * 1e-12}]
        foreach pin $inputs {
            if {$pin eq $related} {
                set points [deck::pulse $vdd $lead $ramp $width]
            } else {
                set level [expr {[dict exists $side $pin] && [dict get $side $pin] ? $vdd : 0}]
                set points [list 0 $level 1 $level]
            }
            lappend lines [gen::alter $pin [lmap value $points {format %.6g $value}]]
        }
        lappend lines "tran $cells::step [format %.6g $period]" \
            "wrdata $name [join [bench::scan_columns $cell] { }]"
    }
    lappend lines quit .endc .end

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Lowest peak of the firing rail and highest output at the end of the
# period over the code runs, in % of vdd, then the narrowest firing pulse of
# each input and its largest difference from the Liberty's min_pulse_width.
proc limits::figures {cell pins params folder} {
    set vdd [dict get $params vdd]
    set period [dict get $params t_period]
    set least Inf
    set rest 0
    foreach run [runs $cell $pins $params] {
        lassign $run name code
        set data [pulse::read [file join $folder $name] [bench::scan_columns $cell] $period]
        set times [measure::column $data time]
        set rail [cells::expected $cell $code]
        set least [expr {min($least, [pulse::maximum $times [measure::column $data [measure::rail $rail]] 0 $period])}]
        foreach pin [dict get [bench::get $cell] outputs] {
            set rest [expr {max($rest, [pulse::at $times [measure::column $data [measure::rail $pin]] $period])}]
        }
    }
    set figures [dict create limit_drive_pct [expr {100.0 * $least / $vdd}] limit_rest_pct [expr {100.0 * $rest / $vdd}]]

    set scans [measure::scans $cell $folder $params [bench::input_scans $cell]]
    dict unset scans fire_width_ps
    # An input's narrowest firing pulse is the widest over its arcs, as in
    # the Liberty.
    set fires [dict create]
    foreach scan [bench::input_scans $cell] {
        set pin [lindex $scan 1 0]
        set fire [dict get $scans fire_[lindex $scan 0]_ps]
        if {![dict exists $fires $pin] || $fire > [dict get $fires $pin]} {
            dict set fires $pin $fire
        }
    }
    set gap 0
    dict for {pin fire} $fires {
        set gap [expr {max($gap, abs($fire - [get $pins $cell $pin min_pulse_width]))}]
    }

    # The narrowest output pulse over the loop runs. A run whose output
    # never pulses gives a width of 0, which fails the gap.
    set half [expr {$vdd / 2}]
    set loop Inf
    foreach run [loop_runs $cell] {
        lassign $run name related output
        set data [pulse::read [file join $folder $name] [bench::scan_columns $cell] $period]
        set times [measure::column $data time]
        set wave [measure::column $data [measure::rail $output]]
        set rises [pulse::rises $times $wave $half 0 $period]
        set falls [pulse::falls $times $wave $half 0 $period]
        set width 0
        if {[llength $rises] && [llength $falls] && [lindex $falls 0] > [lindex $rises 0]} {
            set width [expr {([lindex $falls 0] - [lindex $rises 0]) * 1e12}]
        }
        dict set figures ${name}_ps $width
        set loop [expr {min($loop, $width)}]
    }
    dict set figures loop_width_ps $loop
    dict set figures loop_liberty_gap_ps [expr {abs($loop - [get $pins $cell "" loop_width])}]
    return [dict merge $figures $scans [dict create fire_liberty_gap_ps $gap]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gen::command_main limits $argv
}
