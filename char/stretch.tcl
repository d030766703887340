# Characterise the pulse stretcher at one corner. Its arcs are the set from a
# rising edge of A and the clears from D, D_N and RESET_B, each over the
# table grid, and its constraints come from searches of pulse width, recovery
# and removal at the quick slew, which bisect inside the one ngspice session.
#
#   tclsh char/stretch.tcl CELL CORNER NETLIST FOLDER

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here corners.tcl]
source [file join $here results.tcl]
source [file join $here run.tcl]

namespace eval stretch {
    # Times in ns: RESET_B rises at release, the latch is set by an A edge at
    # arm, and the measured edge starts at start. A run ends its kind's
    # settle time after its last edge. An energy run waits until X into
    # 30 fF has come within a few mV of the rail, where the supply current
    # has settled. The set waits 1.1 ns after the release, well past the
    # recovery of RESET_B at ss, since clrb rises through three series pfets.
    variable release 0.1
    variable arm 1.2
    variable start 1.8

    # The A low pulse of its search comes after a release while A is held,
    # so it starts once that release has recovered at ss.
    variable low_start 2.8

    # The arc and energy runs start later, once X has finished rising into
    # 30 fF at ss after the set at arm.
    variable arc_start 2.7
    variable settle 1.0
    variable energy_settle 3.0
    variable search_settle 0.8

    # Constraint searches, in ps: the ends of each kind's bisection and the
    # step at which it stops.
    variable bounds {
        pulse_high {0 400}
        pulse_low {0 400}
        pulse_clear {0 400}
        recovery {-100 1000}
        removal {-1000 200}
    }
    variable fine_step 1

    # A constraint is written this much above the edge that the search
    # found, at least min_margin ps, so that the cell still works at the
    # written value with a netlist that differs from ours by the search's
    # step.
    variable margin 0.05
    variable min_margin 2
}

# Input waves of the runs, in ns and V.
proc stretch::quick_ramp {} {
    return [deck::ramp_of_slew $deck::quick_slew]
}

proc stretch::rise_at {vdd time ramp} {
    return [list 0 0 $time 0 [expr {$time + $ramp}] $vdd]
}

proc stretch::fall_at {vdd time ramp} {
    return [list 0 $vdd $time $vdd [expr {$time + $ramp}] 0]
}

# RESET_B held low from the start and released at time.
proc stretch::reset_until {vdd time} {
    return [rise_at $vdd $time [quick_ramp]]
}

# A high pulse from rise to fall, both at the quick ramp.
proc stretch::high {vdd rise fall} {
    set ramp [quick_ramp]
    return [list 0 0 $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0]
}

# A wave turned upside down, for the low pulses of A and RESET_B.
proc stretch::invert {points vdd} {
    set inverted {}
    foreach {time volts} $points {
        lappend inverted $time [expr {$vdd - $volts}]
    }
    return $inverted
}

proc stretch::low_waves {cell vdd} {
    set waves [dict create]
    foreach pin [dict get [cells::get $cell] inputs] {
        dict set waves $pin [deck::steady 0]
    }
    return $waves
}

# The waves that leave the latch in a state before start: X cleared, or X set
# with A back low (A=0) or still high (A=1).
proc stretch::prefix {cell vdd state} {
    variable release
    variable arm
    set waves [low_waves $cell $vdd]
    dict set waves RESET_B [reset_until $vdd $release]
    switch -- $state {
        clear {}
        set_low { dict set waves A [high $vdd $arm [expr {$arm + 0.5}]] }
        set_high { dict set waves A [rise_at $vdd $arm [quick_ramp]] }
        default { error "stretch: no prefix state '$state'" }
    }
    return $waves
}

proc stretch::side_name {state} {
    return [dict get {clear A=0 set_low A=0 set_high A=1} $state]
}

# The prefixes of an arc's side states: the set starts cleared, and each
# clear starts set with A low or high.
proc stretch::arc_states {type} {
    return [expr {$type eq "rising_edge" ? {clear} : {set_low set_high}}]
}

# The measured edge of an arc's related pin: the clock rises, D and D_N rise
# to clear, and RESET_B falls to clear.
proc stretch::related_edge {cell related} {
    set info [cells::get $cell]
    if {$related eq [dict get $info clock]} {
        return rise
    }
    return [expr {[dict get $info clears $related] ? "rise" : "fall"}]
}

proc stretch::edge_wave {vdd edge time ramp} {
    if {$edge eq "rise"} {
        return [rise_at $vdd $time $ramp]
    }
    return [fall_at $vdd $time $ramp]
}

proc stretch::output_edge {type} {
    return [expr {$type eq "rising_edge" ? "rise" : "fall"}]
}

# Delay and slew of each arc, side state and grid point.
proc stretch::arc_runs {cell corner} {
    variable arc_start
    variable settle
    set start $arc_start
    set vdd [dict get $corner vdd]
    set half [deck::number [expr {$vdd / 2}]]
    set runs {}
    foreach arc [dict get [cells::get $cell] arcs] {
        lassign $arc related output type
        set in [related_edge $cell $related]
        set out [output_edge $type]
        foreach state [arc_states $type] {
            foreach slew $cells::slews {
                set ramp [deck::ramp_of_slew $slew]
                set waves [prefix $cell $vdd $state]
                if {$related eq "RESET_B"} {
                    dict set waves RESET_B [list {*}[reset_until $vdd $stretch::release] $start $vdd [expr {$start + $ramp}] 0]
                } else {
                    dict set waves $related [edge_wave $vdd $in $start $ramp]
                }
                set stop [expr {$start + $ramp + $settle}]
                foreach load $cells::loads {
                    set measures [list \
                        delay "trig v([deck::node $related]) val=$half $in=1 targ v([deck::node $output]) val=$half $out=1" \
                        t20 "when v([deck::node $output])=[deck::number [expr {0.2 * $vdd}]] $out=1" \
                        t80 "when v([deck::node $output])=[deck::number [expr {0.8 * $vdd}]] $out=1"]
                    set id "arc $related $output $out [side_name $state] $slew $load"
                    lappend runs [deck::transient $id $waves [list $output $load] $stop $measures]
                }
            }
        }
    }
    return $runs
}

# The measures of an energy run from time from to the run's end, in ns: the
# supply charge, the output's level at both ends, and the supply currents at
# the end and shortly before it, which show whether the run has settled.
proc stretch::energy_measures {output from stop} {
    set to [deck::number [expr {$stop * 1e-9 - 1e-12}]]
    set from [deck::number [expr {$from * 1e-9}]]
    set early [deck::number [expr {($stop - $deck::recheck) * 1e-9}]]
    return [list \
        q "integ i(vvpwr) from=$from to=$to" qb "integ i(vvpb) from=$from to=$to" \
        v_start "find v([deck::node $output]) at=$from" v_end "find v([deck::node $output]) at=$to" \
        ipwr "find i(vvpwr) at=$to" ipb "find i(vvpb) at=$to" \
        ipwr_early "find i(vvpwr) at=$early" ipb_early "find i(vvpb) at=$early" \
        start "=$from" end "=$to"]
}

# Supply energy of the falling edge of A after a set, and of D or D_N after
# a release with A low, at each slew. X does not move, so the Liberty gives
# these as the input pins' own internal power.
proc stretch::input_energy_runs {cell corner} {
    variable arc_start
    variable energy_settle
    set vdd [dict get $corner vdd]
    set quick [quick_ramp]
    set runs {}
    foreach {pin state} {A clear D set_low D_N set_low} {
        foreach slew $cells::slews {
            set ramp [deck::ramp_of_slew $slew]
            set fall [expr {$arc_start + 1.0}]
            set waves [prefix $cell $vdd $state]
            dict set waves $pin [list 0 0 $arc_start 0 [expr {$arc_start + $quick}] $vdd $fall $vdd [expr {$fall + $ramp}] 0]
            set stop [expr {$fall + $ramp + $energy_settle}]
            set id "energy_fall $pin X [side_name $state] $slew $deck::light_load"
            lappend runs [deck::transient $id $waves [list X $deck::light_load] $stop [energy_measures X [expr {$fall - 0.05}] $stop]]
        }
    }
    return $runs
}

# Supply energy of a set (from A) and of a release (from D or D_N) at each
# grid point, with A low when the release comes. RESET_B clears only at
# power-up, so the Liberty gives it no energy.
proc stretch::energy_runs {cell corner} {
    variable arc_start
    variable energy_settle
    set start $arc_start
    set settle $energy_settle
    set vdd [dict get $corner vdd]
    set runs {}
    foreach arc [dict get [cells::get $cell] arcs] {
        lassign $arc related output type
        if {$related eq "RESET_B"} {
            continue
        }
        set state [expr {$type eq "rising_edge" ? "clear" : "set_low"}]
        set in [related_edge $cell $related]
        foreach slew $cells::slews {
            set ramp [deck::ramp_of_slew $slew]
            set waves [prefix $cell $vdd $state]
            dict set waves $related [edge_wave $vdd $in $start $ramp]
            set stop [expr {$start + $ramp + $settle}]
            foreach load $cells::loads {
                set id "energy $related $output [side_name $state] $slew $load"
                lappend runs [deck::transient $id $waves [list $output $load] $stop [energy_measures $output [expr {$start - 0.05}] $stop]]
            }
        }
    }
    return $runs
}

# Input charge over each edge of each pin, with the output switching where
# the edge sets or clears it.
proc stretch::capacitance_runs {cell corner} {
    variable start
    variable settle
    set vdd [dict get $corner vdd]
    set ramp [quick_ramp]
    set stop [expr {$start + $ramp + $settle}]
    set runs {}
    foreach pin [dict get [cells::get $cell] inputs] {
        foreach edge {rise fall} {
            set state [expr {$pin eq "A" ? "clear" : "set_low"}]
            set waves [prefix $cell $vdd $state]
            if {$pin eq "RESET_B"} {
                set active [expr {$edge eq "fall"}]
                dict set waves RESET_B [expr {$active
                    ? [list {*}[reset_until $vdd $stretch::release] $start $vdd [expr {$start + $ramp}] 0]
                    : [list 0 0 $start 0 [expr {$start + $ramp}] $vdd]}]
            } elseif {$edge eq "rise"} {
                dict set waves $pin [rise_at $vdd $start $ramp]
            } else {
                dict set waves $pin [high $vdd 0.3 $start]
            }
            set from_time [expr {($start - 0.05) * 1e-9}]
            set to_time [expr {$stop * 1e-9 - 1e-12}]
            set measures [list \
                qin "integ i([deck::driver $pin]) from=[deck::number $from_time] to=[deck::number $to_time]" \
                iin "find i([deck::driver $pin]) at=[deck::number $to_time]" \
                window "=[deck::number [expr {$to_time - $from_time}]]"]
            lappend runs [deck::transient "capacitance $pin $edge switching - $deck::quick_slew $deck::light_load" \
                $waves [list X $deck::light_load] $stop $measures]
        }
    }
    return $runs
}

# Leakage with X low and with X high, the inputs low and RESET_B high, from
# an operating point. A transient run cannot give it: after a reset, the
# node between the arming latch's two nfets sits about 0.3 V below ground,
# pushed there by armb's fall, and its recovery draws nA for microseconds.
# So a deck of its own holds one instance in each state by .nodeset.
proc stretch::leakage_deck {cell corner netlist path} {
    set vdd [dict get $corner vdd]
    set ports [deck::ports $cell $netlist]
    set lines [list \
        "* $cell at [dict get $corner name]: leakage deck written by char/stretch.tcl" \
        ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" [dict get $corner process]" \
        ".include \"[file normalize $netlist]\"" \
        ".temp [dict get $corner temp]" \
        "vhigh high 0 $vdd" "vlow low 0 0"]
    set echo "echo RESULT leakage"
    foreach {state x} [list 0 0 1 $vdd] {
        set nodes [dict create]
        foreach port $ports {
            switch -regexp -- $port {
                {^(VPWR|VPB)$} { dict set nodes $port [string tolower $port]_$state; lappend lines "v[string tolower $port]_$state [string tolower $port]_$state 0 $vdd" }
                {^(VGND|VNB)$} { dict set nodes $port low }
                {^RESET_B$} { dict set nodes $port high }
                {^X$} { dict set nodes $port x_$state }
                default { dict set nodes $port low }
            }
        }
        lappend lines "xstate$state [join [lmap port $ports {dict get $nodes $port}]] $cell" \
            ".nodeset v(xstate$state.xb)=[expr {$vdd - $x}] v(xstate$state.xf)=$x v(x_$state)=$x"
        append echo " power$state=\$&power$state x$state=\$&x$state"
    }
    lappend lines .control "set num_threads=1" op \
        "let power0 = -$vdd * (i(vvpwr_0) + i(vvpb_0))" "let power1 = -$vdd * (i(vvpwr_1) + i(vvpb_1))" \
        "let x0 = v(x_0)" "let x1 = v(x_1)" $echo "echo RESULT end 1" quit .endc .end
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return 1
}

# What each constraint search drives. Each entry is {name pin edge what}: the
# pin whose pulse, recovery or removal is searched, its edge as Liberty names
# the constraint, and the kind of search.
proc stretch::constraints {cell} {
    set list {}
    lappend list {pulse A rise pulse_high} {pulse A fall pulse_low}
    dict for {pin active} [dict get [cells::get $cell] clears] {
        set edge [expr {$active ? "rise" : "fall"}]
        set deassert [expr {$active ? "fall" : "rise"}]
        lappend list [list pulse $pin $edge pulse_clear] [list recovery $pin $deassert recovery] [list removal $pin $deassert removal]
    }
    return $list
}

# Control lines that set the vectors t1, v1, t2 and t3 of a pulse probe ps
# wide at half swing from start, as deck::narrow_pulse draws it: a plateau
# where the width allows the ramp, else a peak at the middle.
proc stretch::probe_pulse {start ramp vdd} {
    set start [expr {$start * 1e-9}]
    set ramp [expr {$ramp * 1e-9}]
    return [list \
        "let w = probe * 1e-12" \
        "if w < $ramp" \
        "  let t1 = $start + ($ramp + w) / 2" \
        "  let v1 = $vdd * (1 + w / $ramp) / 2" \
        "  let t2 = t1 + 1e-13" \
        "else" \
        "  let t1 = $start + $ramp" \
        "  let v1 = $vdd" \
        "  let t2 = $start + w + 1e-13" \
        "end" \
        "let t3 = $start + $ramp + w" \
        "let u1 = $vdd - v1"]
}

# The probe pulse's points after its start: high, or low for an inverted
# pulse on a pin that rests high.
proc stretch::probe_points {sense vdd} {
    if {$sense eq "high"} {
        return [list {$&t1} {$&v1} {$&t2} {$&v1} {$&t3} 0]
    }
    return [list {$&t1} {$&u1} {$&t2} {$&u1} {$&t3} $vdd]
}

proc stretch::constant {points} {
    set words {}
    foreach {time volts} $points {
        lappend words [deck::number [expr {$time * 1e-9}]] [deck::number $volts]
    }
    return $words
}

# The control lines of one probe of a search: the waves at the width or
# offset in the vector probe (ps), the run, and the vector ok, 1 where the
# cell works. The searched pin's points are vectors, the others constants.
proc stretch::probe_run {cell corner entry} {
    variable start
    variable arm
    variable release
    variable search_settle
    lassign $entry name pin edge what
    set vdd [dict get $corner vdd]
    set ramp [quick_ramp]
    set info [cells::get $cell]
    set waves [low_waves $cell $vdd]
    dict set waves RESET_B [reset_until $vdd $release]
    set lines {}
    set fixed [dict create]
    set s [expr {$start * 1e-9}]
    set r [expr {$ramp * 1e-9}]

    switch -- $what {
        pulse_high {
            lappend lines {*}[probe_pulse $start $ramp $vdd]
            dict set fixed A [list 0 0 $s 0 {*}[probe_points high $vdd]]
        }
        pulse_low {
            # Set, released while A stays high, then A low for the width
            set low [expr {$stretch::low_start * 1e-9}]
            lappend lines {*}[probe_pulse $stretch::low_start $ramp $vdd]
            dict set fixed A [list {*}[constant [rise_at $vdd $arm $ramp]] $low $vdd {*}[probe_points low $vdd]]
            dict set waves D [high $vdd [expr {$arm + 0.4}] [expr {$arm + 0.6}]]
        }
        pulse_clear {
            lappend lines {*}[probe_pulse $start $ramp $vdd]
            dict set waves A [rise_at $vdd $arm $ramp]
            if {[dict get $info clears $pin]} {
                dict set fixed $pin [list 0 0 $s 0 {*}[probe_points high $vdd]]
            } else {
                dict set fixed $pin [list {*}[constant [reset_until $vdd $release]] $s $vdd {*}[probe_points low $vdd]]
            }
        }
        recovery - removal {
            # The clear is held from the start and let go at start. A rises
            # the offset later for a recovery, or earlier for a removal.
            set sign [expr {$what eq "recovery" ? 1 : -1}]
            lappend lines "let w = probe * 1e-12" "let ta = $s + $sign * w" "let tb = ta + $r" "let t3 = ta" "if t3 < $s" "  let t3 = $s" "end"
            if {[dict get $info clears $pin]} {
                dict set waves $pin [high $vdd 0.3 $start]
            } else {
                dict set waves RESET_B [rise_at $vdd $start $ramp]
            }
            dict set fixed A [list 0 0 {$&ta} 0 {$&tb} $vdd]
        }
        default {
            error "stretch: no search kind '$what'"
        }
    }
    lappend lines "let stop = t3 + $r + [expr {$search_settle * 1e-9}]" "let to = stop - 1e-12"
    dict for {wave points} $waves {
        if {![dict exists $fixed $wave]} {
            lappend lines "alter @[deck::driver $wave]\[pwl\] = \[ [join [constant $points] { }] \]"
        }
    }
    dict for {wave points} $fixed {
        set words [lmap word $points {expr {[string match {$&*} $word] ? $word : [deck::number $word]}}]
        lappend lines "alter @[deck::driver $wave]\[pwl\] = \[ [join $words { }] \]"
    }

    # The peak is read from just after the release of RESET_B, before any
    # edge of the search
    set from [deck::number [expr {($release + 2 * $ramp) * 1e-9}]]
    set full [deck::number [expr {$cells::full_pulse * $vdd}]]
    set rest [deck::number [expr {$cells::rest_level * $vdd}]]
    lappend lines "alter cload_x = [deck::number [expr {$deck::light_load * 1e-12}]]" \
        "tran 0.5e-12 \$&stop 0 10e-12" \
        "meas tran x_end find v(x) at=\$&to" \
        "meas tran x_peak max v(x) from=$from to=\$&to"
    switch -- $what {
        pulse_high - pulse_low - recovery { set test "x_end >= $full" }
        pulse_clear { set test "x_end <= $rest" }
        removal { set test "x_peak <= $rest" }
    }
    lappend lines "if $test" "  let ok = 1" "else" "  let ok = 0" "end" "destroy all"
    return $lines
}

# A search bisects between lo, where the cell must fail, and hi, where it
# must work, down to the fine step, on the rule that every larger value
# works once one does. It reports both ends and the verdicts at the first
# two probes, so that the reader can refuse a search that was never
# bracketed.
proc stretch::search_run {cell corner entry lo hi} {
    variable fine_step
    lassign $entry name pin edge
    set probe [probe_run $cell $corner $entry]
    # The vectors live in the const plot, which outlasts each run's destroy
    set lines [list "* search $name $pin $edge" "setplot const"]
    foreach vector {lo hi probe ok lo_works hi_works w t1 v1 t2 t3 u1 ta tb stop to} {
        lappend lines "let $vector = 0"
    }
    lappend lines "let lo = $lo" "let hi = $hi"
    lappend lines "let probe = lo" {*}$probe "let lo_works = ok"
    lappend lines "let probe = hi" {*}$probe "let hi_works = ok"
    lappend lines "while hi - lo > $fine_step" "let probe = (lo + hi) / 2" {*}$probe \
        "if ok > 0.5" "  let hi = probe" "else" "  let lo = probe" "end" "end"
    lappend lines "echo RESULT search $name $pin $edge lo=\$&lo hi=\$&hi lo_works=\$&lo_works hi_works=\$&hi_works"
    return $lines
}

proc stretch::search_runs {cell corner} {
    variable bounds
    set runs {}
    foreach entry [constraints $cell] {
        lassign $entry name pin edge what
        lassign [dict get $bounds $what] lo hi
        lappend runs [search_run $cell $corner $entry $lo $hi]
    }
    return $runs
}

# The edge of a search: the least value at which it saw the cell work. A
# search whose lower end works or whose upper end fails has not bracketed
# its edge, and is an error.
proc stretch::edge {cell key search} {
    dict with search {
        if {$lo_works != 0 || $hi_works != 1} {
            error "stretch: the $key search of $cell did not bracket its edge (works at its lower end: $lo_works, at its upper end: $hi_works)"
        }
    }
    return [dict get $search hi]
}

proc stretch::characterise {cell corner_name netlist folder} {
    set root [file dirname $::here]
    set corner [corners::get [file join $root signoff skril.limits.toml] $corner_name]
    file mkdir $folder
    set results [file join $folder results.txt]
    file delete -force $results
    set header "# $cell $corner_name results written by char/stretch.tcl from $netlist"
    set runs [concat [arc_runs $cell $corner] [energy_runs $cell $corner] [input_energy_runs $cell $corner] \
        [capacitance_runs $cell $corner] [search_runs $cell $corner]]
    set deck [file join $folder deck.spice]
    set lines [run_ngspice $cell $corner $deck [deck::write_runs $cell $corner $netlist $deck $runs]]
    set deck [file join $folder leakage.spice]
    lappend lines {*}[run_ngspice $cell $corner $deck [leakage_deck $cell $corner $netlist $deck]]
    write_results $results $header $lines
    return $results
}

# Figures of a results file: arcs keyed {related output edge side slew load},
# energies keyed {related slew load}, charges by pin, leakage by state, and
# the searches keyed "name pin edge", each a dict of lo, hi and the verdicts
# at those two ends.
proc stretch::read {path cell vdd} {
    if {![file readable $path]} {
        results::fail $path $cell "the file is missing"
    }
    set handle [open $path]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle
    if {![regexp {^# (\S+) (\S+) } [lindex $lines 0] -> named corner] || $named ne $cell} {
        results::fail $path $cell "the first line does not name the cell"
    }
    set figures [dict create corner $corner arcs {} energies {} input_energies {} capacitance {} leakage {} searches {}]
    set count 0
    set ended 0
    set number 1
    foreach text [lrange $lines 1 end] {
        incr number
        if {$ended} {
            results::fail $path $cell "line $number follows the end line"
        }
        set words [split [string trim $text]]
        switch -- [lindex $words 0] {
            arc {
                if {[llength $words] != 10} {
                    results::fail $path $cell "line $number: an arc line has 10 words"
                }
                lassign $words - related output edge side slew load
                set values [results::fields $path $cell $number [lrange $words 7 end] {delay t20 t80}]
                dict set figures arcs [list $related $output $edge $side \
                    [results::number $path $cell $number $slew] [results::number $path $cell $number $load]] \
                    [list delay [dict get $values delay] transition [expr {abs([dict get $values t80] - [dict get $values t20])}]]
            }
            energy - energy_fall {
                if {[llength $words] != 16} {
                    results::fail $path $cell "line $number: an energy line has 16 words"
                }
                lassign $words kind related output side slew load
                set slew [results::number $path $cell $number $slew]
                set load [results::number $path $cell $number $load]
                set values [results::fields $path $cell $number [lrange $words 6 end] \
                    {q qb v_start v_end ipwr ipb ipwr_early ipb_early start end}]
                set energy [energy $path $cell $number $values [expr {$load * 1e-12}] $vdd]
                if {$kind eq "energy"} {
                    dict set figures energies [list $related $slew $load] $energy
                } else {
                    dict set figures input_energies [list $related $slew] $energy
                }
            }
            capacitance {
                if {[llength $words] != 10} {
                    results::fail $path $cell "line $number: a capacitance line has 10 words"
                }
                lassign $words - pin edge
                set values [results::fields $path $cell $number [lrange $words 7 end] {qin iin window}]
                dict with values {
                    set charge [expr {abs($qin - $iin * $window)}]
                }
                set charges {}
                if {[dict exists $figures capacitance $pin]} {
                    set charges [dict get $figures capacitance $pin]
                }
                dict set figures capacitance $pin [linsert $charges end [expr {$charge / $vdd}]]
            }
            leakage {
                if {[llength $words] != 5} {
                    results::fail $path $cell "line $number: a leakage line has 5 words"
                }
                set values [results::fields $path $cell $number [lrange $words 1 end] {power0 x0 power1 x1}]
                foreach state {0 1} {
                    if {abs([dict get $values x$state] - $state * $vdd) > $cells::rest_level * $vdd} {
                        results::fail $path $cell "line $number: the operating point meant to hold X=$state has X at [dict get $values x$state] V"
                    }
                    dict set figures leakage X=$state [dict get $values power$state]
                }
            }
            search {
                if {[llength $words] != 8} {
                    results::fail $path $cell "line $number: a search line has 8 words"
                }
                lassign $words - name pin edge
                dict set figures searches "$name $pin $edge" \
                    [results::fields $path $cell $number [lrange $words 4 end] {lo hi lo_works hi_works}]
            }
            end {
                if {[llength $words] != 2 || [lindex $words 1] != $count} {
                    results::fail $path $cell "line $number: the end line does not count $count result lines"
                }
                set ended 1
                continue
            }
            default {
                results::fail $path $cell "line $number: cannot read '$text'"
            }
        }
        incr count
    }
    if {!$ended} {
        results::fail $path $cell "no end line, so the file is cut short"
    }
    return $figures
}

# Energy of a run from the supplies, less the standing current over the run
# and the charge that the supply puts on the load.
proc stretch::energy {path cell line values load vdd} {
    dict with values {
        set span [expr {$end - $start}]
        set drift [expr {$vdd * (abs($ipwr - $ipwr_early) + abs($ipb - $ipb_early)) * $span}]
        set energy [expr {$vdd * (-($q - $ipwr * $span) - ($qb - $ipb * $span)) - $load * $vdd * max(0, $v_end - $v_start)}]
    }
    if {$drift > $results::unsettled} {
        results::fail $path $cell "line $line: the supply current has not settled by the end of the run"
    }
    return $energy
}

# A constraint as written: the edge plus the margin, rounded up to the fine step.
proc stretch::constraint {found} {
    variable margin
    variable min_margin
    variable fine_step
    set value [expr {$found + max(abs($found) * $margin, $min_margin)}]
    return [expr {ceil($value / $fine_step - 1e-9) * $fine_step}]
}

# Every constraint of the cell in ps, keyed "name pin edge".
proc stretch::constraint_values {cell figures} {
    set values [dict create]
    foreach entry [constraints $cell] {
        lassign $entry name pin edge what
        set key "$name $pin $edge"
        if {![dict exists $figures searches $key]} {
            error "stretch: no $key search of $cell"
        }
        dict set values $key [constraint [edge $cell $key [dict get $figures searches $key]]]
    }
    return $values
}

# The arc's figure at a grid point, from its slowest side state. The slew is
# the one of that state.
proc stretch::arc_point {cell figures related output edge type slew load} {
    set best ""
    foreach state [arc_states $type] {
        set key [list $related $output $edge [side_name $state] $slew $load]
        if {![dict exists $figures arcs $key]} {
            error "stretch: no $edge arc of $cell from $related at slew $slew, load $load, [side_name $state]"
        }
        set run [dict get $figures arcs $key]
        if {$best eq "" || [dict get $run delay] > [dict get $best delay]} {
            set best $run
        }
    }
    return $best
}

proc stretch::grid {cell figures related output edge type figure} {
    set rows {}
    foreach slew $cells::slews {
        set row {}
        foreach load $cells::loads {
            lappend row [expr {[dict get [arc_point $cell $figures $related $output $edge $type $slew $load] $figure] * 1e9}]
        }
        lappend rows $row
    }
    return $rows
}

proc stretch::energy_grid {cell figures related} {
    set rows {}
    foreach slew $cells::slews {
        set row {}
        foreach load $cells::loads {
            set key [list $related $slew $load]
            if {![dict exists $figures energies $key]} {
                error "stretch: no energy run of $cell from $related at slew $slew, load $load"
            }
            set energy [dict get $figures energies $key]
            if {$energy <= 0} {
                error "stretch: the energy of $cell from $related at slew $slew, load $load is not positive"
            }
            lappend row [expr {$energy * 1e12}]
        }
        lappend rows $row
    }
    return $rows
}

# The energy of an input's falling edge over slew, which X does not follow.
# It may come out a little below nothing where the edge only moves charge
# between the cell's nodes, so only a clearly negative figure is an error.
proc stretch::input_energy_table {cell figures pin} {
    set values {}
    foreach slew $cells::slews {
        set key [list $pin $slew]
        if {![dict exists $figures input_energies $key]} {
            error "stretch: no energy run of $cell's $pin falling at slew $slew"
        }
        set energy [dict get $figures input_energies $key]
        if {$energy < -0.5e-15} {
            error "stretch: the energy of $cell's $pin falling at slew $slew is [liberty::format_number [expr {$energy * 1e15}]] fJ"
        }
        lappend values [expr {$energy * 1e12}]
    }
    return [list "fall_power (\"input_energy_template\") \{" "  index_1 ([liberty::row $cells::slews]) ;" \
        "  values ([liberty::row $values]) ;" "\}"]
}

proc stretch::scalar {name value} {
    return [list "$name (\"scalar\") \{" "  values (\"[liberty::format_number [expr {$value * 1e-3}]]\") ;" "\}"]
}

# The cell's state: an ff clocked on A with next_state 1 and the clear pins
# at their active levels as its clear.
proc stretch::ff_group {cell} {
    set info [cells::get $cell]
    set terms {}
    dict for {pin active} [dict get $info clears] {
        lappend terms [expr {$active ? $pin : "!$pin"}]
    }
    return [list "  ff (\"IQ\", \"IQ_N\") \{" "    clocked_on : \"[dict get $info clock]\" ;" "    next_state : \"1\" ;" \
        "    clear : \"[join $terms |]\" ;" "  \}"]
}

proc stretch::liberty_cell {cell figures} {
    set info [cells::get $cell]
    set clock [dict get $info clock]
    set constraints [constraint_values $cell $figures]
    set lines [list "cell (\"$cell\") \{" "  area : [liberty::format_number [liberty::area $cell]] ;" "  dont_use : true ;"]

    foreach state {X=0 X=1} {
        if {![dict exists $figures leakage $state]} {
            error "stretch: no leakage run of $cell with $state"
        }
    }
    set leakage [expr {([dict get $figures leakage X=0] + [dict get $figures leakage X=1]) / 2}]
    lappend lines "  cell_leakage_power : [liberty::format_number [expr {$leakage * 1e9}]] ;"
    foreach {state value} [list "!IQ" [dict get $figures leakage X=0] "IQ" [dict get $figures leakage X=1]] {
        lappend lines "  leakage_power () \{" "    when : \"$state\" ;" "    value : [liberty::format_number [expr {$value * 1e9}]] ;" "  \}"
    }
    foreach {pin type} {VGND primary_ground VNB primary_ground VPB primary_power VPWR primary_power} {
        lappend lines "  pg_pin (\"$pin\") \{" "    pg_type : $type ;" "    voltage_name : \"$pin\" ;" "  \}"
    }
    lappend lines {*}[ff_group $cell]

    foreach pin [dict get $info inputs] {
        if {![dict exists $figures capacitance $pin]} {
            error "stretch: no capacitance run of $cell pin $pin"
        }
        set charges [dict get $figures capacitance $pin]
        set mean [expr {[tcl::mathop::+ {*}$charges] / [llength $charges] * 1e12}]
        lappend lines "  pin (\"$pin\") \{" "    direction : input ;"
        if {$pin eq $clock} {
            lappend lines "    clock : true ;"
        }
        lappend lines "    capacitance : [liberty::format_number $mean] ;" \
            "    max_transition : [liberty::format_number [lindex $cells::slews end]] ;" \
            "    related_ground_pin : \"VGND\" ;" "    related_power_pin : \"VPWR\" ;"
        if {$pin ne "RESET_B"} {
            lappend lines "    internal_power () \{" \
                {*}[liberty::indent [input_energy_table $cell $figures $pin] 3] "    \}"
        }
        lappend lines "    timing () \{" "      related_pin : \"$pin\" ;" "      timing_type : min_pulse_width ;"
        foreach edge {rise fall} {
            if {[dict exists $constraints "pulse $pin $edge"]} {
                lappend lines {*}[liberty::indent [scalar ${edge}_constraint [dict get $constraints "pulse $pin $edge"]] 3]
            }
        }
        lappend lines "    \}"
        foreach name {recovery removal} {
            foreach edge {rise fall} {
                if {[dict exists $constraints "$name $pin $edge"]} {
                    lappend lines "    timing () \{" "      related_pin : \"$clock\" ;" "      timing_type : ${name}_rising ;" \
                        {*}[liberty::indent [scalar ${edge}_constraint [dict get $constraints "$name $pin $edge"]] 3] "    \}"
                }
            }
        }
        lappend lines "  \}"
    }

    set output [lindex [dict get $info outputs] 0]
    lappend lines "  pin (\"$output\") \{" "    direction : output ;" "    function : \"IQ\" ;" \
        "    max_capacitance : [liberty::format_number [lindex $cells::loads end-1]] ;" \
        "    related_ground_pin : \"VGND\" ;" "    related_power_pin : \"VPWR\" ;"
    foreach arc [dict get $info arcs] {
        lassign $arc related - type
        set edge [output_edge $type]
        lappend lines "    timing () \{" "      related_pin : \"$related\" ;"
        if {$type eq "clear"} {
            set sense [expr {[dict get $info clears $related] ? "negative_unate" : "positive_unate"}]
            lappend lines "      timing_sense : $sense ;"
        }
        lappend lines "      timing_type : $type ;"
        foreach {name figure} [list cell_$edge delay ${edge}_transition transition] {
            lappend lines {*}[liberty::indent [liberty::table $name delay_template [grid $cell $figures $related $output $edge $type $figure]] 3]
        }
        lappend lines "    \}"
    }
    foreach arc [dict get $info arcs] {
        lassign $arc related - type
        if {$related eq "RESET_B"} {
            continue
        }
        set name [expr {$type eq "rising_edge" ? "rise_power" : "fall_power"}]
        lappend lines "    internal_power () \{" "      related_pin : \"$related\" ;" \
            {*}[liberty::indent [liberty::table $name energy_template [energy_grid $cell $figures $related]] 3] "    \}"
    }
    lappend lines "  \}" "\}"
    return $lines
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh char/stretch.tcl CELL CORNER NETLIST FOLDER"
        exit 2
    }
    if {[catch {stretch::characterise {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
