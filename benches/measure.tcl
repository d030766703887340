# Figures of an SRDR cell's pulse and margin bench, from the waveforms that
# its deck wrote. signoff runs this after each run of the deck, in the
# project's root, and judges every "name = number" line it prints. A missing,
# garbled or short waveform file is an error, while a missing edge in a
# complete file gives a failing value.
#
#   tclsh benches/measure.tcl CELL

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here pulse.tcl]
source [file join $here netlist.tcl]

namespace eval measure {}

# The corner's parameters, from the variables that signoff sets.
proc measure::parameters {} {
    set params [dict create]
    foreach name {vdd w_in t_edge t_period c_load glitch_amp glitch_w glitch_edge hold_t hold_level} {
        set variable SIGNOFF_[string toupper $name]
        if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)]} {
            error "measure: $variable is not set to a number"
        }
        dict set params $name $::env($variable)
    }
    return $params
}

proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "measure: no column $name"
    }
    return [dict get $data $name]
}

proc measure::rail {pin} {
    return "v([bench::node $pin])"
}

proc measure::dynamic {node} {
    return "v(xdut.$node)"
}

# Figures of the main run: evaluations, idle and partial windows, the
# charge-sharing pair and the glitch.
proc measure::main {cell data params} {
    set info [bench::get $cell]
    set vdd [dict get $params vdd]
    set period [dict get $params t_period]
    set half [expr {$vdd / 2}]
    set times [column $data time]
    set outputs [dict get $info outputs]
    set supply [column $data vpwr#branch]
    set stack_rail [lindex [dict get $info stack] 0]

    set evals 0
    set rails_min Inf
    set rails_max 0
    set wrong 0
    set extra 0
    set rest 0
    set idle 0
    set ratio Inf
    set width_least Inf
    set delay_most 0
    set energies [dict create]
    set total 0.0
    set worst -Inf
    set idle_energy ""
    set share_node Inf
    set share_out 0
    set internal_least Inf
    set glitch_out ""
    set glitch_node ""
    set reset_low -Inf
    set reset_wave [column $data [dynamic [dict get $info reset]]]

    set index 0
    foreach window [bench::windows $cell] {
        set from [expr {$index * $period}]
        set to [expr {($index + 1) * $period}]
        incr index
        switch -- [dict get $window kind] {
            idle - partial {
                foreach pin $outputs {
                    set idle [expr {max($idle, [pulse::maximum $times [column $data [rail $pin]] $from $to])}]
                }
                if {[dict exists $window role] && [dict get $window role] eq "idle_energy"} {
                    set idle_energy [expr {0.0 - $vdd * [pulse::integral $times $supply $from $to]}]
                }
            }
            glitch {
                foreach pin $outputs {
                    set peak [pulse::maximum $times [column $data [rail $pin]] $from $to]
                    set glitch_out [expr {$glitch_out eq "" ? $peak : max($glitch_out, $peak)}]
                }
                set end [expr {$from + $cells::lead + 2 * [dict get $params glitch_edge] + [dict get $params glitch_w]}]
                set node [dict get $info nodes $stack_rail]
                set glitch_node [pulse::at $times [column $data [dynamic $node]] [expr {$end + 1e-9}]]
            }
            eval {
                incr evals
                set expected [bench::window_rail $cell $window]

                lassign [inputs $cell $window $data $vdd $from $to [expr {$index - 1}]] input_rise input_width input_start

                # Rails that rise above half swing, and how often
                set pulsing {}
                foreach pin $outputs {
                    set wave [column $data [rail $pin]]
                    set count [llength [pulse::rises $times $wave $half $from $to]]
                    if {$count} {
                        lappend pulsing $pin
                        incr extra [expr {$count - 1}]
                    }
                    set rest [expr {max($rest, [pulse::at $times $wave $to])}]
                }
                set rails_min [expr {min($rails_min, [llength $pulsing])}]
                set rails_max [expr {max($rails_max, [llength $pulsing])}]
                if {$pulsing ne [list $expected]} {
                    incr wrong
                }

                # The expected rail's pulse
                set wave [column $data [rail $expected]]
                set width [pulse::width $times $wave $half $from $to]
                set ratio [expr {min($ratio, $width / $input_width)}]
                set width_least [expr {min($width_least, $width)}]
                set rises [pulse::rises $times $wave $half $from $to]
                set delay [expr {[llength $rises] ? [lindex $rises 0] - $input_rise : $to - $input_rise}]
                set delay_most [expr {max($delay_most, $delay)}]

                # How far the reset net falls in this evaluation
                set reset_low [expr {max($reset_low, [pulse::minimum $times $reset_wave $from $to])}]

                # Internal stack nodes as the evaluation starts
                foreach node [dict get $info internal] {
                    set level [pulse::at $times [column $data [dynamic $node]] $input_start]
                    set internal_least [expr {min($internal_least, $level)}]
                }

                # Supply energy, and its two phases split where the reset
                # net falls, less what the load took in each
                set energy [expr {0.0 - $vdd * [pulse::integral $times $supply $from $to]}]
                if {[dict exists $window code]} {
                    dict lappend energies [join [dict get $window code] {}] $energy
                }
                set total [expr {$total + $energy}]
                set phases [phases $times $data $params $cell $expected $from $to]
                if {$energy > $worst} {
                    set worst $energy
                    set worst_phases $phases
                }

                # Charge sharing: the rails that must not fire and their nodes
                if {[dict exists $window role] && [dict get $window role] eq "share"} {
                    foreach pin $outputs {
                        if {$pin eq $expected} {
                            continue
                        }
                        set wave [column $data [rail $pin]]
                        set node [column $data [dynamic [dict get $info nodes $pin]]]
                        set share_out [expr {max($share_out, [pulse::maximum $times $wave $from $to])}]
                        set share_node [expr {min($share_node, [pulse::minimum $times $node $from $to])}]
                    }
                }
            }
            default {
                error "measure: unknown window kind [dict get $window kind]"
            }
        }
    }
    if {!$evals} {
        error "measure: the schedule of $cell gives no evaluation"
    }
    foreach {name value} [list idle_fj $idle_energy glitch_out_pct $glitch_out share_node_pct $share_node] {
        if {$value eq "" || $value == Inf} {
            error "measure: the schedule of $cell gives no window for $name"
        }
    }

    set percent [expr {100.0 / $vdd}]
    set figures [dict create \
        evals $evals \
        rails_min $rails_min \
        rails_max $rails_max \
        wrong $wrong \
        extra $extra \
        rest_pct [expr {$rest * $percent}] \
        idle_pct [expr {$idle * $percent}] \
        width_ratio $ratio \
        width_ps [expr {$width_least * 1e12}] \
        delay_ps [expr {$delay_most * 1e12}] \
        glitch_out_pct [expr {$glitch_out * $percent}] \
        glitch_node_pct [expr {$glitch_node * $percent}] \
        share_node_pct [expr {$share_node * $percent}] \
        share_internal_pct [expr {$internal_least * $percent}] \
        share_out_pct [expr {$share_out * $percent}] \
        rstb_low_pct [expr {$reset_low * $percent}] \
        idle_fj [expr {$idle_energy * 1e15}]]
    foreach code [lsort [dict keys $energies]] {
        set list [dict get $energies $code]
        set mean [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
        dict set figures energy_code${code}_fj [expr {$mean * 1e15}]
    }
    dict set figures energy_fj [expr {$worst * 1e15}]
    dict set figures energy_fire_fj [expr {[dict get $worst_phases fire] * 1e15}]
    dict set figures energy_reset_fj [expr {[dict get $worst_phases reset] * 1e15}]
    dict set figures power_uw [expr {$total / ($evals * $period) * 1e6}]
    return $figures
}

# The inputs of an evaluation window: their latest half-swing rise, their
# widest pulse at half swing and their earliest start at 10% of vdd.
proc measure::inputs {cell window data vdd from to index} {
    set times [column $data time]
    set half [expr {$vdd / 2}]
    set input_rise 0
    set input_width 0
    set input_start Inf
    foreach pin [bench::driven $cell $window] {
        set wave [column $data [rail $pin]]
        set rises [pulse::rises $times $wave $half $from $to]
        set width [pulse::width $times $wave $half $from $to]
        set starts [pulse::rises $times $wave [expr {0.1 * $vdd}] $from $to]
        if {![llength $rises] || $width == 0 || ![llength $starts]} {
            error "measure: input $pin gives no pulse in window $index"
        }
        set input_rise [expr {max($input_rise, [lindex $rises 0])}]
        set input_width [expr {max($input_width, $width)}]
        set input_start [expr {min($input_start, [lindex $starts 0])}]
    }
    return [list $input_rise $input_width $input_start]
}

# Figures of the drive run: the lowest peak of the firing rail over every
# evaluation and for each code, and the highest output level at the end of
# an evaluation window, in % of vdd.
proc measure::drive {cell data params} {
    set info [bench::get $cell]
    set vdd [dict get $params vdd]
    set period [dict get $params t_period]
    set times [column $data time]
    set least Inf
    set rest 0
    set codes [dict create]
    set index 0
    foreach window [bench::drive_windows $cell] {
        set from [expr {$index * $period}]
        set to [expr {($index + 1) * $period}]
        incr index
        if {[dict get $window kind] ne "eval"} {
            continue
        }
        inputs $cell $window $data $vdd $from $to [expr {$index - 1}]
        set code [join [dict get $window code] {}]
        set expected [cells::expected $cell [dict get $window code]]
        set peak [pulse::maximum $times [column $data [rail $expected]] $from $to]
        set least [expr {min($least, $peak)}]
        dict set codes $code [expr {[dict exists $codes $code] ? min([dict get $codes $code], $peak) : $peak}]
        foreach pin [dict get $info outputs] {
            set rest [expr {max($rest, [pulse::at $times [column $data [rail $pin]] $to])}]
        }
    }
    if {![dict size $codes]} {
        error "measure: the drive run of $cell has no evaluation"
    }
    set percent [expr {100.0 / $vdd}]
    set figures [dict create drive_pct [expr {$least * $percent}] drive_rest_pct [expr {$rest * $percent}]]
    foreach code [lsort [dict keys $codes]] {
        dict set figures drive_code${code}_pct [expr {[dict get $codes $code] * $percent}]
    }
    return $figures
}

# Internal energy of the firing phase, up to the reset net's fall, and of the
# self-reset phase after it, in one evaluation window. Each is the supply's
# energy less what it put into the load of the firing rail while that rail
# rose, as the characterisation deck reckons it. Where the reset net never
# falls, the whole window counts as firing and the reset phase as nothing,
# which no power model matches.
proc measure::phases {times data params cell rail from to} {
    set vdd [dict get $params vdd]
    set load [dict get $params c_load]
    set supply [column $data vpwr#branch]
    set wave [column $data [rail $rail]]
    set falls [pulse::falls $times [column $data [dynamic [dict get [bench::get $cell] reset]]] [expr {$vdd / 2}] $from $to]
    if {![llength $falls]} {
        set energy [expr {0.0 - $vdd * [pulse::integral $times $supply $from $to]}]
        return [dict create fire $energy reset 0.0]
    }
    set boundary [lindex $falls 0]
    set start [pulse::at $times $wave $from]
    set middle [pulse::at $times $wave $boundary]
    set peak [pulse::maximum $times $wave $from $to]
    set fire [expr {0.0 - $vdd * [pulse::integral $times $supply $from $boundary] - $load * $vdd * ($middle - $start)}]
    set reset [expr {0.0 - $vdd * [pulse::integral $times $supply $boundary $to] - $load * $vdd * ($peak - $middle)}]
    return [dict create fire $fire reset $reset]
}

# Lowest dynamic node and highest output over the hold interval.
proc measure::hold {cell data params} {
    set info [bench::get $cell]
    set vdd [dict get $params vdd]
    set times [column $data time]
    set from [expr {[dict get $params t_period] + [dict get $params t_edge] / 0.8}]
    set to [expr {$from + [dict get $params hold_t]}]
    set node Inf
    set out 0
    foreach {pin dynamic} [dict get $info nodes] {
        set node [expr {min($node, [pulse::minimum $times [column $data [dynamic $dynamic]] $from $to])}]
        set out [expr {max($out, [pulse::maximum $times [column $data [rail $pin]] $from $to])}]
    }
    return [dict create hold_node_pct [expr {100.0 * $node / $vdd}] hold_out_pct [expr {100.0 * $out / $vdd}]]
}

proc measure::scans {cell folder params scans} {
    set vdd [dict get $params vdd]
    set stop [expr {$cells::lead + [lindex $cells::pulse_widths end] * 1e-12 \
        + [dict get $params t_edge] / 0.8 + $cells::pulse_settle}]
    set figures [dict create]
    set worst 0
    foreach scan $scans {
        lassign $scan name pulsed held rail
        set peaks [dict create]
        foreach width $cells::pulse_widths {
            set data [pulse::read [file join $folder scan_${name}_$width] [bench::scan_columns $cell] $stop]
            set times [column $data time]
            dict set peaks $width [pulse::maximum $times [column $data [rail $rail]] 0 $stop]
        }
        set narrowest [cells::fire_width $peaks $vdd]
        dict set figures fire_${name}_ps $narrowest
        set worst [expr {max($worst, $narrowest)}]
    }
    dict set figures fire_width_ps $worst
    return $figures
}

# The energy of the code that fires the deepest path, by hand: C V2 of every
# net that swings once, with the load on the firing rail. It leaves out the
# precharge fight and the inverters' crowbar current, so the bench reads
# somewhat more.
proc measure::hand {cell netlist params} {
    set info [bench::get $cell]
    set design [netlist::read $netlist $cell]
    set total 0.0
    foreach net [dict get $info switched] {
        set total [expr {$total + [netlist::capacitance $design $net]}]
        if {[lsearch -exact [dict get $info outputs] $net] >= 0} {
            set total [expr {$total + [dict get $params c_load]}]
        }
    }
    return [expr {$total * [dict get $params vdd] ** 2}]
}

# Every figure of the bench from the files in folder.
proc measure::figures {cell folder params netlist} {
    set period [dict get $params t_period]
    set ramp [expr {[dict get $params t_edge] / 0.8}]
    set main_stop [expr {[llength [bench::windows $cell]] * $period}]
    set drive_stop [expr {[llength [bench::drive_windows $cell]] * $period}]
    set hold_end [expr {$period + $ramp + [dict get $params hold_t]}]

    set main [pulse::read [file join $folder main] [bench::main_columns $cell] $main_stop]
    set drive [pulse::read [file join $folder drive] [bench::drive_columns $cell] $drive_stop]
    set hold [pulse::read [file join $folder hold] [bench::hold_columns $cell] $hold_end]
    set leak [pulse::read_point [file join $folder leak] vpwr#branch]

    set figures [main $cell $main $params]
    set code [join [bench::deepest_code $cell] {}]
    set hand [hand $cell $netlist $params]
    dict set figures energy_hand_fj [expr {$hand * 1e15}]
    dict set figures energy_hand_ratio [expr {[dict get $figures energy_code${code}_fj] * 1e-15 / $hand}]
    set figures [dict merge $figures [drive $cell $drive $params] [hold $cell $hold $params]]
    dict set figures leak_pw [expr {-$leak * [dict get $params vdd] * 1e12}]
    set figures [dict merge $figures [scans $cell $folder $params [bench::scans $cell]]]
    return $figures
}

proc measure::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# The entry of a post script: CELL on the command line, signoff's folder and
# netlist in the environment, and every figure that figures gives printed.
# Exits 2 on a wrong call and 1 on any error.
proc measure::post {name figures arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh benches/$name.tcl CELL"
        exit 2
    }
    foreach variable {SIGNOFF_DIR SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)]} {
            puts stderr "measure: $variable is not set"
            exit 2
        }
    }
    if {[catch {print [$figures [lindex $arguments 0] $::env(SIGNOFF_DIR) [parameters] $::env(SIGNOFF_NETLIST)]} message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::post measure measure::figures $argv
}
