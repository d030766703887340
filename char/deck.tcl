# An ngspice deck for a cell at a corner: the runs of the kinds asked for in
# one session, so that the models load once. Each run alters the input
# sources and the loads, simulates, measures, and echoes one RESULT line that
# results.tcl reads back.

source [file join [file dirname [info script]] cells.tcl]

namespace eval deck {
    # Time from the start of a run to the start of its first edge, and the
    # time left after the last edge for the cell to settle, in ns. The
    # standing current at the end of an energy run is taken out of its
    # energy, so the run must end well after rstb has returned high, which at
    # ss into 30 fF takes over a nanosecond.
    variable lead 0.1
    variable settle 4.0

    # How long before the end the supply current is read a second time, to
    # show that it has settled.
    variable recheck 0.5

    variable quick_slew 0.05
    variable light_load 0.0005

    # What a deck runs, in this order. The pulse runs load each output with
    # its max_capacitance, which the drive runs give, and the loop runs pulse
    # each input at its min_pulse_width, which the pulse runs give, so each
    # of the two needs a deck of its own after the one before.
    variable kinds {arc energy capacitance leakage drive pulse loop}
    variable limited {pulse loop}
}

proc deck::node {pin} {
    return [string tolower $pin]
}

proc deck::driver {pin} {
    return v[node $pin]
}

# Full ramp of a straight edge whose 20 to 80% time is slew.
proc deck::ramp_of_slew {slew} {
    return [expr {$slew / 0.6}]
}

proc deck::ramp_of_edge {edge} {
    return [expr {$edge / 0.8}]
}

# The 20 to 80% slew of the specification's edges at a corner, ns, as the
# transition runs write it.
proc deck::edge_slew {corner} {
    return [expr {double([number [expr {[ramp_of_edge [dict get $corner params t_edge]] * 0.6 * 1e9}]])}]
}

proc deck::number {value} {
    return [format %.6g $value]
}

# The .subckt port order of the netlist, which the instance line must follow.
proc deck::ports {cell netlist} {
    if {![file readable $netlist]} {
        error "deck: no netlist for $cell at $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set text [string map {"\n+" " "} $text]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "deck: $netlist has no subcircuit $cell"
}

# PWL points, in ns and V, of an input that may step once or pulse.
proc deck::steady {volts} {
    return [list 0 $volts 100 $volts]
}

proc deck::step {from to start ramp} {
    return [list 0 $from $start $from [expr {$start + $ramp}] $to]
}

proc deck::pulse {high start ramp width} {
    set flat [expr {$width - $ramp}]
    if {$flat < 0} {
        error "deck: a pulse $width ns wide at half swing cannot have a $ramp ns ramp"
    }
    set fall [expr {$start + $ramp + $flat}]
    set points [list 0 0 $start 0 [expr {$start + $ramp}] $high]
    if {$flat > 0} {
        lappend points $fall $high
    }
    lappend points [expr {$fall + $ramp}] 0
    return $points
}

# A pulse as wide as asked at half swing, whose edges keep the ramp's slope
# even where the ramp is longer than the pulse. Such a pulse turns at its
# middle before it reaches high, as a slow upstream edge does.
proc deck::narrow_pulse {high start ramp width} {
    if {$width >= $ramp} {
        return [pulse $high $start $ramp $width]
    }
    set top [expr {$start + ($ramp + $width) / 2.0}]
    set level [expr {$high * (1 + double($width) / $ramp) / 2}]
    return [list 0 0 $start 0 $top $level [expr {$start + $ramp + $width}] 0]
}

# The input pulse of a pulse-mode energy run: the table's ramp up and down
# with a flat top between, as wide as the specification's pulse at half swing
# where the ramp allows and no flat top where the ramp alone is wider, so
# that every pulse reaches the supply.
proc deck::energy_pulse {high start ramp width} {
    return [pulse $high $start $ramp [expr {max($width, $ramp)}]]
}

proc deck::alter {pin points} {
    set pairs {}
    foreach {time volts} $points {
        lappend pairs "[number [expr {$time * 1e-9}]] [number $volts]"
    }
    return "alter @[driver $pin]\[pwl\] = \[ [join $pairs { }] \]"
}

proc deck::vector_text {vector} {
    if {![dict size $vector]} {
        return -
    }
    set words {}
    dict for {pin level} $vector {
        lappend words $pin=$level
    }
    return [join $words /]
}

# The lines of one transient run, ending in its RESULT line.
proc deck::transient {id waves loads stop measures {step 0.5e-12} {largest 5e-12}} {
    set lines [list "* run $id"]
    dict for {pin points} $waves {
        lappend lines [alter $pin $points]
    }
    dict for {pin load} $loads {
        lappend lines "alter cload_[node $pin] = [number [expr {$load * 1e-12}]]"
    }
    set stop [expr {$stop * 1e-9}]
    set tran "tran [number $step] [number $stop]"
    if {$largest ne ""} {
        append tran " 0 [number $largest]"
    }
    lappend lines $tran
    set echo "echo RESULT $id"
    foreach {name text} $measures {
        if {[string index $text 0] eq "="} {
            append echo " $name$text"
            continue
        }
        lappend lines "meas tran $name $text"
        append echo " $name=\$&$name"
    }
    lappend lines $echo "destroy all"
    return $lines
}

# One pulse-mode run. Where the reset net falls, it reports the supply
# charge before and after that moment, the output's level at the start, at
# that moment and at its peak, and the supply currents at the end and shortly
# before it. Where it never falls, the cell has not fired and the run reports
# only the output's peak. The window ends a picosecond short of the run,
# where the last point is sure to lie.
proc deck::energy_run {id waves loads stop reset output vdd from} {
    variable recheck
    set out "v([node $output])"
    set half [number [expr {$vdd / 2}]]
    set early [number [expr {($stop - $recheck) * 1e-9}]]
    set from [number [expr {$from * 1e-9}]]
    set to [number [expr {$stop * 1e-9 - 1e-12}]]
    set lines [lrange [transient $id $waves $loads $stop {} 0.5e-12 5e-12] 0 end-2]
    lappend lines \
        "meas tran v_peak max $out from=$from to=$to" \
        "meas tran reset_low min v(xdut.$reset) from=$from to=$to" \
        "if reset_low < $half"
    set measures [list \
        boundary "when v(xdut.$reset)=$half fall=1" \
        q_fire "integ i(vvpwr) from=$from to=\$&boundary" qb_fire "integ i(vvpb) from=$from to=\$&boundary" \
        q_reset "integ i(vvpwr) from=\$&boundary to=$to" qb_reset "integ i(vvpb) from=\$&boundary to=$to" \
        v_start "find $out at=$from" v_boundary "find $out at=\$&boundary" \
        ipwr "find i(vvpwr) at=$to" ipb "find i(vvpb) at=$to" \
        ipwr_early "find i(vvpwr) at=$early" ipb_early "find i(vvpb) at=$early"]
    set echo "echo RESULT $id"
    foreach {name text} $measures {
        lappend lines "  meas tran $name $text"
        append echo " $name=\$&$name"
    }
    append echo " v_peak=\$&v_peak start=$from end=$to"
    lappend lines "  $echo" else "  echo RESULT $id unfired v_peak=\$&v_peak" end "destroy all"
    return $lines
}

proc deck::levels {cell vector vdd} {
    set waves [dict create]
    foreach pin [dict get [cells::get $cell] inputs] {
        dict set waves $pin [steady [expr {[dict get $vector $pin] * $vdd}]]
    }
    return $waves
}

# The deck's models, netlist, supplies, input sources, instance and loads,
# up to the start of its control block.
proc deck::header {cell corner netlist} {
    set info [cells::get $cell]
    set vdd [dict get $corner vdd]
    set ports [ports $cell $netlist]
    set outputs [dict get $info outputs]

    set lines [list \
        "* $cell at [dict get $corner name]: characterisation deck written by char/deck.tcl" \
        ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" [dict get $corner process]" \
        ".include \"[file normalize $netlist]\"" \
        ".temp [dict get $corner temp]" \
        ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12"]

    foreach port $ports {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend lines "v[node $port] [node $port] 0 $vdd" }
            {^(VGND|VNB)$} { lappend lines "v[node $port] [node $port] 0 0" }
        }
    }
    foreach pin [dict get $info inputs] {
        lappend lines "[driver $pin] [node $pin] 0 pwl(0 0 100n 0)"
    }
    lappend lines "xdut [join [lmap port $ports {node $port}]] $cell"
    foreach pin $outputs {
        lappend lines "cload_[node $pin] [node $pin] 0 2f"
    }
    lappend lines .control "set num_threads=1"
    return $lines
}

# A deck of the given runs, each a list of lines ending in its RESULT line.
# Returns the number of runs.
proc deck::write_runs {cell corner netlist path runs} {
    set lines [header $cell $corner $netlist]
    foreach run $runs {
        lappend lines {*}$run
    }
    lappend lines "echo RESULT end [llength $runs]" quit .endc .end
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [llength $runs]
}

proc deck::write {cell corner netlist path {kinds ""} {limits ""} {widths ""}} {
    variable light_load
    variable limited
    if {$kinds eq ""} {
        set kinds $deck::kinds
    }
    set outputs [dict get [cells::get $cell] outputs]
    ports $cell $netlist

    set quiet_loads [dict create]
    foreach pin $outputs {
        dict set quiet_loads $pin $light_load
    }

    set runs {}
    foreach kind $kinds {
        if {[lsearch -exact $deck::kinds $kind] < 0} {
            error "deck: no run of the kind '$kind'"
        }
        if {[lsearch -exact $limited $kind] >= 0} {
            foreach output $outputs {
                if {![dict exists $limits $output]} {
                    error "deck: the $kind runs of $cell need the max_capacitance of $output"
                }
            }
            if {$kind eq "loop"} {
                lappend runs {*}[loop_runs $cell $corner $widths]
            } else {
                lappend runs {*}[${kind}_runs $cell $corner $limits]
            }
        } else {
            lappend runs {*}[${kind}_runs $cell $corner $quiet_loads]
        }
    }
    return [write_runs $cell $corner $netlist $path $runs]
}

# Delay and slew of every arc, side state and grid point, from one input edge
# with the other inputs held.
proc deck::arc_runs {cell corner quiet_loads} {
    variable lead
    variable settle
    set info [cells::get $cell]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set runs {}
    foreach arc [dict get $info arcs] {
        lassign $arc related output when
        foreach side [cells::side_states $cell $arc] {
            foreach edge {rise fall} {
                set from [expr {$edge eq "rise" ? 0 : 1}]
                set way [expr {$edge eq "rise" ? "rise=1" : "fall=1"}]
                foreach slew $cells::slews {
                    set ramp [ramp_of_slew $slew]
                    set start [expr {$lead + $ramp}]
                    set stop [expr {$start + $ramp + $settle}]
                    set waves [levels $cell [dict replace $side $related $from] $vdd]
                    dict set waves $related [step [expr {$from * $vdd}] [expr {(1 - $from) * $vdd}] $start $ramp]
                    foreach load $cells::loads {
                        set loads $quiet_loads
                        dict set loads $output $load
                        set measures [list \
                            delay "trig v([node $related]) val=$half $way targ v([node $output]) val=$half $way" \
                            t20 "when v([node $output])=[number [expr {0.2 * $vdd}]] $way" \
                            t80 "when v([node $output])=[number [expr {0.8 * $vdd}]] $way"]
                        set id "arc $related $output $edge [vector_text $side] $slew $load"
                        lappend runs [transient $id $waves $loads $stop $measures]
                    }
                }
            }
        }
    }
    return $runs
}

# Internal energy of every arc in pulse operation at each grid point. The
# related pin and the side inputs that complete its code pulse together from
# the spacer state, and the supply charge is split where the reset net falls.
proc deck::energy_runs {cell corner quiet_loads} {
    variable lead
    variable settle
    set info [cells::get $cell]
    set vdd [dict get $corner vdd]
    set width [expr {[dict get $corner params w_in] * 1e9}]
    set runs {}
    foreach arc [dict get $info arcs] {
        lassign $arc related output
        set side [cells::energy_state $cell $arc]
        set pulsed [list $related {*}[dict keys [dict filter $side value 1]]]
        foreach slew $cells::slews {
            set ramp [ramp_of_slew $slew]
            set points [energy_pulse $vdd $lead $ramp $width]
            set stop [expr {[lindex $points end-1] + $settle}]
            set waves [levels $cell [cells::spacer $cell] $vdd]
            foreach pin $pulsed {
                dict set waves $pin $points
            }
            foreach load $cells::loads {
                set loads $quiet_loads
                dict set loads $output $load
                set id "energy $related $output [vector_text $side] $slew $load"
                lappend runs [energy_run $id $waves $loads $stop [dict get $info reset] $output $vdd [expr {$lead / 2}]]
            }
        }
    }
    return $runs
}

# Input charge, with and without an output switching.
proc deck::capacitance_runs {cell corner quiet_loads} {
    variable lead
    variable settle
    variable quick_slew
    variable light_load
    set info [cells::get $cell]
    set vdd [dict get $corner vdd]
    set ramp [ramp_of_slew $quick_slew]
    set start [expr {$lead + $ramp}]
    set stop [expr {$start + $ramp + $settle}]
    set runs {}
    foreach pin [dict get $info inputs] {
        set arc [lsearch -inline -index 0 [dict get $info arcs] $pin]
        set states [list switching [lindex [cells::side_states $cell $arc] 0]]
        set quiet [quiet_state $cell $pin]
        if {$quiet ne "none"} {
            lappend states quiet $quiet
        }
        foreach {kind side} $states {
            foreach edge {rise fall} {
                set from [expr {$edge eq "rise" ? 0 : 1}]
                set waves [levels $cell [dict replace $side $pin $from] $vdd]
                dict set waves $pin [step [expr {$from * $vdd}] [expr {(1 - $from) * $vdd}] $start $ramp]
                set from_time [expr {($start - $lead / 2) * 1e-9}]
                set to_time [expr {$stop * 1e-9 - 1e-12}]
                set measures [list \
                    qin "integ i([driver $pin]) from=[number $from_time] to=[number $to_time]" \
                    iin "find i([driver $pin]) at=[number $to_time]" \
                    window "=[number [expr {$to_time - $from_time}]]"]
                set id "capacitance $pin $edge $kind [vector_text $side] $quick_slew $light_load"
                lappend runs [transient $id $waves $quiet_loads $stop $measures]
            }
        }
    }
    return $runs
}

# Leakage of the spacer state, from the supplies at the operating point.
proc deck::leakage_runs {cell corner quiet_loads} {
    set vdd [dict get $corner vdd]
    set vector [cells::spacer $cell]
    set id "leakage [vector_text $vector]"
    set lines [list "* $id"]
    dict for {pin points} [levels $cell $vector $vdd] {
        lappend lines [alter $pin $points]
    }
    lappend lines op "let power = -$vdd * (i(vvpwr) + i(vvpb))"
    set echo "echo RESULT $id power=\$&power"
    foreach pin [dict get [cells::get $cell] outputs] {
        lappend lines "let out_[node $pin] = v([node $pin])"
        append echo " $pin=\$&out_[node $pin]"
    }
    lappend lines $echo "destroy all"
    return [list $lines]
}

# Narrowest input pulse that still gives a full output pulse, run as the
# bench's scans are, with the specification's edges, one stop time for every
# width, and the bench's time step with no largest step of our own. Each
# output carries its max_capacitance, the heaviest load the Liberty allows.
proc deck::pulse_runs {cell corner limits} {
    set info [cells::get $cell]
    set vdd [dict get $corner vdd]
    set params [dict get $corner params]
    set ramp [ramp_of_edge [expr {[dict get $params t_edge] * 1e9}]]
    set pulse_lead [expr {$cells::lead * 1e9}]
    set stop [expr {$pulse_lead + [lindex $cells::pulse_widths end] * 1e-3 + $ramp + $cells::pulse_settle * 1e9}]
    set runs {}
    foreach arc [dict get $info arcs] {
        lassign $arc related output
        set side [lindex [cells::side_states $cell $arc] 0]
        foreach width $cells::pulse_widths {
            set waves [levels $cell [dict replace $side $related 0] $vdd]
            dict set waves $related [pulse $vdd $pulse_lead $ramp [expr {$width * 1e-3}]]
            set measures [concat [load_measures $limits] [list peak "max v([node $output]) from=0 to=[number [expr {$stop * 1e-9}]]"]]
            set id "pulse $related $output [vector_text $side] $width"
            lappend runs [transient $id $waves $limits $stop $measures $cells::step ""]
        }
    }
    return $runs
}

# One evaluation period of a complete code from the spacer state, with each
# of its inputs given its pulse, measuring each output's peak and its level
# at the end of the period after any measures given.
proc deck::code_run {id cell corner code pulses loads {measures {}}} {
    set info [cells::get $cell]
    set vdd [dict get $corner vdd]
    set stop [expr {[dict get $corner params t_period] * 1e9}]
    set waves [levels $cell [cells::spacer $cell] $vdd]
    foreach pin [cells::high [cells::vector $cell $code]] {
        dict set waves $pin [dict get $pulses $pin]
    }
    set end [number [expr {$stop * 1e-9 - 1e-12}]]
    foreach output [dict get $info outputs] {
        lappend measures peak_$output "max v([node $output]) from=0 to=$end" end_$output "find v([node $output]) at=$end"
    }
    return [transient $id $waves $loads $stop $measures $cells::step ""]
}

# Every complete code on the specification's pulse at every table load, the
# same load on each output, for each output's max_capacitance.
proc deck::drive_runs {cell corner quiet_loads} {
    set params [dict get $corner params]
    set ramp [ramp_of_edge [expr {[dict get $params t_edge] * 1e9}]]
    set points [pulse [dict get $corner vdd] [expr {$cells::lead * 1e9}] $ramp [expr {[dict get $params w_in] * 1e9}]]
    set runs {}
    foreach code [cells::codes $cell] {
        set pulses [dict create]
        foreach pin [cells::high [cells::vector $cell $code]] {
            dict set pulses $pin $points
        }
        foreach load $cells::loads {
            set loads [dict map {pin value} $quiet_loads {set load}]
            set id "drive [vector_text [cells::vector $cell $code]] $load"
            lappend runs [code_run $id $cell $corner $code $pulses $loads]
        }
    }
    return $runs
}

# The loop width of each arc: its input pulsed at its own min_pulse_width
# with the specification's edges and the side inputs held, into the lightest
# table load on each output. The output's half-swing width is the narrowest
# pulse that the cell emits.
proc deck::loop_runs {cell corner widths} {
    variable light_load
    set info [cells::get $cell]
    set vdd [dict get $corner vdd]
    set half [number [expr {$vdd / 2}]]
    set ramp [ramp_of_edge [expr {[dict get $corner params t_edge] * 1e9}]]
    set pulse_lead [expr {$cells::lead * 1e9}]
    set stop [expr {[dict get $corner params t_period] * 1e9}]
    set end [number [expr {$stop * 1e-9 - 1e-12}]]
    set loads [dict create]
    foreach output [dict get $info outputs] {
        dict set loads $output $light_load
    }
    set runs {}
    foreach arc [dict get $info arcs] {
        lassign $arc related output
        if {![dict exists $widths $related]} {
            error "deck: the loop runs of $cell need the min_pulse_width of $related"
        }
        set width [dict get $widths $related]
        set side [lindex [cells::side_states $cell $arc] 0]
        set waves [levels $cell [dict replace $side $related 0] $vdd]
        dict set waves $related [pulse $vdd $pulse_lead $ramp [expr {$width * 1e-3}]]
        set id "loop $related $output [vector_text $side] [number $width]"
        set out "v([node $output])"
        set lines [lrange [transient $id $waves $loads $stop {} $cells::step ""] 0 end-2]
        lappend lines "meas tran peak max $out from=0 to=$end" "if peak > $half" \
            "  meas tran rise when $out=$half rise=1" "  meas tran fall when $out=$half fall=1" \
            "  echo RESULT $id peak=\$&peak rise=\$&rise fall=\$&fall" \
            else "  echo RESULT $id unfired peak=\$&peak" end "destroy all"
        lappend runs $lines
    }
    return $runs
}

# A pulse shaped like an SRDR output, ramps at the given slew, a flat top and
# a width at half swing that is the larger of the given width and the full
# ramp, so that it always reaches high. It crosses half swing rising at the
# given time, ns.
proc deck::output_pulse {high cross slew width} {
    set ramp [ramp_of_slew $slew]
    return [pulse $high [expr {$cross - $ramp / 2}] $ramp [expr {max($width, $ramp)}]]
}

# One max_transition run: a complete code, each pulsed input at its own
# slew in ns, every pulse as wide as the given width in ps and crossing half
# swing together, each output at its max_capacitance.
proc deck::transition_run {cell corner code slews width limits} {
    set vdd [dict get $corner vdd]
    set pulsed [cells::high [cells::vector $cell $code]]
    set longest 0
    foreach pin $pulsed {
        if {![dict exists $slews $pin]} {
            error "deck: a transition run of $cell for code [join $code {}] gives no slew for $pin"
        }
        set longest [expr {max($longest, [ramp_of_slew [dict get $slews $pin]])}]
    }
    set cross [expr {$cells::lead * 1e9 + $longest / 2}]
    set pulses [dict create]
    set words {}
    foreach pin $pulsed {
        set slew [dict get $slews $pin]
        dict set pulses $pin [output_pulse $vdd $cross $slew [expr {$width * 1e-3}]]
        lappend words $pin=[number $slew]
    }
    set id "transition [vector_text [cells::vector $cell $code]] [join $words /] [number $width]"
    return [code_run $id $cell $corner $code $pulses $limits [load_measures $limits]]
}

# Literal fields that record the load on each output of a run, in pF.
proc deck::load_measures {loads} {
    set measures {}
    dict for {pin load} $loads {
        lappend measures load_$pin "=[number $load]"
    }
    return $measures
}

# A legal state of the other inputs in which the pin moves no output, or none.
proc deck::quiet_state {cell pin} {
    set info [cells::get $cell]
    foreach vector [cells::legal_vectors $cell] {
        if {[dict get $vector $pin]} {
            continue
        }
        set high [dict replace $vector $pin 1]
        if {![cells::legal $cell $high]} {
            continue
        }
        set moved 0
        dict for {output function} [dict get $info functions] {
            if {[cells::evaluate $function $vector] != [cells::evaluate $function $high]} {
                set moved 1
            }
        }
        if {!$moved} {
            return [dict remove $vector $pin]
        }
    }
    return none
}
