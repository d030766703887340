# Figures of the stretcher's pulse bench, from the waveforms that its deck
# wrote. signoff runs this after each run of the deck, in the project's
# root. Both runs are judged window by window against the schedule in
# stretch.tcl. A missing, garbled or short waveform file is an error, while a
# missing edge in a complete file gives a failing value.
#
#   tclsh benches/stretch_measure.tcl CELL

set here [file dirname [file normalize [info script]]]
source [file join $here stretch.tcl]
source [file join $here measure.tcl]

# The first crossing of half swing by an input in a window, rising or
# falling. The deck drives every input, so a missing one is an error.
proc stretch::input_edge {data pin sense vdd from to window run} {
    set wave [measure::column $data "v([bench::node $pin])"]
    set times [measure::column $data time]
    set edges [pulse::$sense $times $wave [expr {$vdd / 2}] $from $to]
    if {![llength $edges]} {
        error "measure: input $pin gives no edge in window $window of $run"
    }
    return [lindex $edges 0]
}

# The edge that releases the stretcher: D or D_N rising, or RESET_B falling.
proc stretch::release_edge {data pin vdd from to window run} {
    set sense [expr {[active_low $pin] ? "falls" : "rises"}]
    return [input_edge $data $pin $sense $vdd $from $to $window $run]
}

# The lowest level once X has topped out after crossing full level at
# from, up to and at to. The crossing itself sits exactly at full level, so
# the hold starts at the first sample where X stops rising.
proc stretch::lowest_after {times values from to} {
    set last [pulse::index $times $to]
    set i [expr {[pulse::index $times $from] + 1}]
    while {$i < $last && [lindex $values $i+1] >= [lindex $values $i]} {
        incr i
    }
    set lowest [pulse::at $times $values $to]
    for {} {$i <= $last} {incr i} {
        set lowest [expr {min($lowest, [lindex $values $i])}]
    }
    return $lowest
}

# Keeps the greater of a dict's value under key and value.
proc stretch::greatest {dictName key value} {
    upvar 1 $dictName values
    if {[dict exists $values $key]} {
        set value [expr {max([dict get $values $key], $value)}]
    }
    dict set values $key $value
}

# Figures of xdut in one run, before they are merged over the runs.
proc stretch::dut {data params run} {
    set vdd [dict get $params vdd]
    set half [expr {$vdd / 2}]
    set top [expr {$cells::full_pulse * $vdd}]
    set period [dict get $params t_period]
    set times [measure::column $data time]
    set x [measure::column $data v(x)]
    set supply [measure::column $data vpwr#branch]

    # The latch state that the run's .ic asked for
    set level [lindex $x 0]
    set wanted [dict get [runs] $run]
    if {($level >= $half) != $wanted} {
        error "measure: X starts at [format %.3g $level] V in $run, so the .ic did not put the latch [expr {$wanted ? {set} : {clear}}]"
    }

    set evals 0
    set wrong 0
    set extra 0
    set hold Inf
    set releases [dict create]
    set idle -Inf
    set rest -Inf
    set energy ""
    set index 0
    foreach window [windows] {
        set from [expr {$index * $period}]
        set to [expr {$from + $period}]
        set rises [pulse::rises $times $x $half $from $to]
        set rest [expr {max($rest, [pulse::at $times $x $to])}]
        set kind [dict get $window kind]
        if {[dict exists $window a]} {
            incr evals
            set start [input_edge $data A rises $vdd $from $to $index $run]
        }
        if {[dict exists $window release]} {
            set edge [release_edge $data [lindex [dict get $window release] 0] $vdd $from $to $index $run]
        }
        switch -- $kind {
            reset - idle - release - blocked {
                # Nothing may set X, after RESET_B has risen in the first window
                set after $from
                if {$kind eq "reset"} {
                    set after [input_edge $data RESET_B rises $vdd $from $to $index $run]
                }
                set peak [pulse::maximum $times $x $after $to]
                if {$kind ne "blocked"} {
                    set idle [expr {max($idle, $peak)}]
                }
                if {$peak >= $half} {
                    incr wrong
                }
                incr extra [llength $rises]
            }
            set {
                # X rises after A and stays above half swing until the release
                set sets [pulse::rises $times $x $half $start $edge]
                if {[pulse::at $times $x $start] >= $half || ![llength $sets]
                    || [llength [pulse::falls $times $x $half [lindex $sets 0] $edge]]} {
                    incr wrong
                }

                # The hold after X first reaches full level, or the highest
                # level before the release where X never gets there
                set tops [pulse::rises $times $x $top $from $edge]
                if {[llength $tops]} {
                    set level [lowest_after $times $x [lindex $tops 0] $edge]
                } else {
                    set level [pulse::maximum $times $x $from $edge]
                }
                set hold [expr {min($hold, $level)}]

                # The release, or the rest of the window where X does not fall
                set falls [pulse::falls $times $x $half $edge $to]
                set delay [expr {[llength $falls] ? [lindex $falls 0] - $edge : $to - $edge}]
                greatest releases [lindex [dict get $window release] 0] $delay
                if {[pulse::at $times $x $to] >= $half || [llength [pulse::rises $times $x $half $edge $to]]} {
                    incr wrong
                }
                incr extra [expr {max(0, [llength $rises] - 1)}]
            }
            default {
                error "measure: unknown window kind $kind"
            }
        }
        if {[dict exists $window role] && [dict get $window role] eq "energy"} {
            set energy [expr {0.0 - $vdd * [pulse::integral $times $supply $from $to]}]
        }
        incr index
    }
    if {$energy eq ""} {
        error "measure: the schedule has no window for energy_fj"
    }
    return [dict create evals $evals wrong $wrong extra $extra hold $hold releases $releases \
        idle $idle rest $rest energy $energy]
}

# Figures of the stretcher pair and its xor in one run. Each code must fire
# the one xor rail of p XOR b once, and each stretcher may set once when its
# operand rail pulses.
proc stretch::pair {data params run} {
    set vdd [dict get $params vdd]
    set half [expr {$vdd / 2}]
    set period [dict get $params t_period]
    set times [measure::column $data time]
    set wrong 0
    set extra 0
    set settings 0
    set rest -Inf
    set index 0
    foreach window [pair_windows] {
        set from [expr {$index * $period}]
        set to [expr {$from + $period}]
        set coded [expr {[dict get $window kind] eq "code"}]
        if {$coded} {
            set p [dict get $window p]
            set b [dict get $window b]
            input_edge $data [expr {$p ? "P" : "P_N"}] rises $vdd $from $to $index $run
            input_edge $data [expr {$b ? "B" : "B_N"}] rises $vdd $from $to $index $run
        }

        # Stretcher settings beyond the one that its operand rail allows
        foreach net {stretched stretched_n} rail {1 0} {
            set wave [measure::column $data "v($net)"]
            set allowed [expr {$coded && [dict get $window p] == $rail}]
            set count [llength [pulse::rises $times $wave $half $from $to]]
            incr settings [expr {max(0, $count - $allowed)}]
            set rest [expr {max($rest, [pulse::at $times $wave $to])}]
        }

        # The xor's rails
        set fired {}
        set pulses 0
        foreach net {pair_x pair_x_n} {
            set count [llength [pulse::rises $times [measure::column $data "v($net)"] $half $from $to]]
            if {$count} {
                lappend fired $net
            }
            incr pulses $count
        }
        if {$coded} {
            set expected [expr {$p != $b ? "pair_x" : "pair_x_n"}]
            if {$fired ne [list $expected]} {
                incr wrong
            }
            incr extra [expr {max(0, $pulses - 1)}]
        } else {
            incr extra $pulses
        }
        incr index
    }
    return [dict create pair_wrong $wrong pair_extra $extra extra $settings rest $rest]
}

# C V2 of the nets that swing once in the energy window, with the load on
# X, from the netlist that signoff simulated. Like measure::hand it fails on
# a netlist without junction sizes.
proc stretch::hand {cell netlist params} {
    variable switched
    set design [netlist::read $netlist $cell]
    set known [dict get $design nets]
    foreach capacitor [dict get $design capacitors] {
        lappend known {*}[lrange $capacitor 0 1]
    }
    set total 0.0
    foreach net $switched {
        if {$net ni $known} {
            error "measure: $netlist has no net $net in $cell"
        }
        set total [expr {$total + [netlist::capacitance $design $net]}]
    }
    set total [expr {$total + [dict get $params c_load]}]
    return [expr {$total * [dict get $params vdd] ** 2}]
}

# Leakage current from xdut's supply, A, at the operating point with X low.
proc stretch::leakage {folder vdd} {
    set path [file join $folder leak]
    set level [pulse::read_point $path v(x)]
    if {$level >= $vdd / 2} {
        error "measure: $path has X at [format %.3g $level] V, so the leakage point is not the clear state"
    }
    return [pulse::read_point $path vpwr#branch]
}

# Every figure of the bench from the files in folder.
proc stretch::figures {cell folder params netlist} {
    set vdd [dict get $params vdd]
    set period [dict get $params t_period]
    set stop [expr {[window_count] * $period}]
    set leak [leakage $folder $vdd]
    set leak_power [expr {-$leak * $vdd}]

    set figures [dict create evals 0 wrong 0 hold Inf idle -Inf rest -Inf extra 0 pair_wrong 0 pair_extra 0]
    set releases [dict create]
    foreach {run level} [runs] {
        set data [pulse::read [file join $folder $run] [columns] $stop]
        set dut [dut $data $params $run]
        set pair [pair $data $params $run]
        foreach name {evals wrong extra} {
            dict incr figures $name [dict get $dut $name]
        }
        foreach name {pair_wrong pair_extra extra} {
            dict incr figures $name [dict get $pair $name]
        }
        dict set figures hold [expr {min([dict get $figures hold], [dict get $dut hold])}]
        dict for {pin delay} [dict get $dut releases] {
            greatest releases $pin $delay
        }
        dict set figures idle [expr {max([dict get $figures idle], [dict get $dut idle])}]
        dict set figures rest [expr {max([dict get $figures rest], [dict get $dut rest], [dict get $pair rest])}]
        if {$level} {
            set energy [expr {[dict get $dut energy] - $leak_power * $period}]
        }
    }
    set hand [hand $cell $netlist $params]

    # release_ps is the release by the consumer's pair, D and D_N. RESET_B
    # is the power-up clear, and its delay is printed on its own.
    set pair_releases [dict filter $releases key D D_N]
    if {![dict size $pair_releases]} {
        error "measure: the schedule has no release by D or D_N for release_ps"
    }
    set percent [expr {100.0 / $vdd}]
    set result [dict create \
        evals [dict get $figures evals] \
        wrong [dict get $figures wrong] \
        hold_pct [expr {[dict get $figures hold] * $percent}] \
        release_ps [expr {[tcl::mathfunc::max {*}[dict values $pair_releases]] * 1e12}] \
        idle_pct [expr {[dict get $figures idle] * $percent}] \
        rest_pct [expr {[dict get $figures rest] * $percent}] \
        extra [dict get $figures extra] \
        pair_wrong [dict get $figures pair_wrong] \
        pair_extra [dict get $figures pair_extra] \
        energy_fj [expr {$energy * 1e15}] \
        energy_hand_fj [expr {$hand * 1e15}] \
        energy_hand_ratio [expr {$energy / $hand}] \
        leak_pw [expr {$leak_power * 1e12}]]

    # Each release pin's own worst, to show which one sets release_ps
    foreach pin [lsort [dict keys $releases]] {
        dict set result release_[bench::node $pin]_ps [expr {[dict get $releases $pin] * 1e12}]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::post stretch_measure stretch::figures $argv
}
