# The pulse bench of the stretcher, srdr_stretch_1_tb. The deck runs one
# stretcher through a fixed list of windows twice, once from each latch
# state at power-up, alongside a stretcher pair that feeds srdr_xor2_1 and is
# released by it, as the block uses it. stretch_measure.tcl reads the
# waveforms back against the same windows.
#
#   tclsh benches/stretch.tcl CELL OUTPUT

set here [file dirname [file normalize [info script]]]
source [file join $here gen.tcl]

namespace eval stretch {
    # The cell that consumes the pair, and the nets on which the bench
    # drives and watches each cell, by port.
    variable consumer srdr_xor2_1
    variable dut_nets {A a D d D_N d_n RESET_B reset_b X x}
    variable operand_nets {A p D pair_x D_N pair_x_n RESET_B reset_pair X stretched}
    variable complement_nets {A p_n D pair_x D_N pair_x_n RESET_B reset_pair X stretched_n}
    variable consumer_nets {A stretched A_N stretched_n B b B_N b_n X pair_x X_N pair_x_n}

    # Times within a window, s: where RESET_B rises in the first window, how
    # long a held A or operand stays high, when the usual release starts, and
    # how far the xor's B rail lags the operand. RESET_B is the power-up
    # clear, held low for far longer than a release pulse, so its low pulses
    # here are reset_width wide.
    variable reset_rise 1e-9
    variable reset_width 700e-12
    variable held 1.2e-9
    variable release_at 700e-12
    variable late 600e-12

    # Nets of the stretcher that swing once when an A pulse sets it and a
    # D pulse after A has fallen releases it, for the hand calculation of
    # its energy. arm stays high in such a window, and s1, s2, s3, a1 and b1
    # swing only part of the way.
    variable switched {X xb xf clrb armb s1 s2 s3 a1 b1}
}

proc stretch::time {seconds} {
    return [format %.6g $seconds]
}

# The stretcher's windows. Each has a kind: reset (RESET_B low from the
# start until reset_rise), idle, set (an A pulse that sets X, then a
# release), release (a release with no A) or blocked (an A pulse that comes
# while a clear is held, so X must stay low). a is {start width} and release
# is {pin start width}, with start from the window's start and width at half
# swing, w_in being the specification's.
proc stretch::windows {} {
    variable held
    variable release_at
    variable reset_width
    set lead $cells::lead
    set pulse [list $lead w_in]
    set long [list $lead $held]
    set after [expr {$lead + 300e-12}]
    set windows [list {kind reset} {kind idle}]

    # One release on each pin after A has fallen, then a D pulse with no A
    foreach pin {D D_N RESET_B} {
        set width [expr {$pin eq "RESET_B" ? $reset_width : "w_in"}]
        set window [list kind set a $pulse release [list $pin $release_at $width]]
        if {$pin eq "D"} {
            lappend window role energy
        }
        lappend windows $window
    }
    lappend windows [list kind release release [list D $release_at w_in]]

    # A held high past the release, which must disarm the stretcher
    foreach pin {D D_N RESET_B} {
        set width [expr {$pin eq "RESET_B" ? $reset_width : "w_in"}]
        lappend windows [list kind set a $long release [list $pin $release_at $width]]
    }
    lappend windows {kind idle}

    # A clear held across A's rise: D across the whole pulse, D_N falling
    # while A is held, RESET_B across the whole pulse
    lappend windows \
        [list kind blocked a [list $after w_in] release [list D $lead 700e-12]] \
        [list kind blocked a [list $after $held] release [list D_N $lead 500e-12]] \
        [list kind blocked a [list $after w_in] release [list RESET_B $lead 700e-12]] \
        [list kind release release [list D_N $release_at w_in]]

    # Releases soon after A, late, and later still
    foreach pin {D D_N D} delay {300e-12 1000e-12 1300e-12} {
        lappend windows [list kind set a $pulse release [list $pin [expr {$lead + $delay}] w_in]]
    }
    lappend windows [list kind release release [list RESET_B $release_at $reset_width]] {kind idle}
    return $windows
}

# The pair's windows: reset (RESET_PAIR low until reset_rise), each code
# {p b} twice, each code again with the operand held past the xor's
# evaluation, and an idle window. The operand pulses on P for p = 1 and on
# P_N for p = 0, and B or B_N follows late.
proc stretch::pair_windows {} {
    set windows [list {kind reset}]
    foreach code {{0 0} {0 1} {1 0} {1 1} {1 1} {1 0} {0 1} {0 0}} {
        lassign $code p b
        lappend windows [list kind code p $p b $b held 0]
    }
    foreach code {{1 1} {1 0} {0 1} {0 0}} {
        lassign $code p b
        lappend windows [list kind code p $p b $b held 1]
    }
    lappend windows {kind idle}
    return $windows
}

proc stretch::window_count {} {
    return [expr {max([llength [windows]], [llength [pair_windows]])}]
}

# Every pulse of each input as {pin window start width}, and the pins that
# rest high and pulse low.
proc stretch::pulses {} {
    variable held
    variable late
    set found {}
    set index 0
    foreach window [windows] {
        if {[dict exists $window a]} {
            lappend found [list A $index {*}[dict get $window a]]
        }
        if {[dict exists $window release]} {
            lassign [dict get $window release] pin start width
            lappend found [list $pin $index $start $width]
        }
        incr index
    }
    set index 0
    foreach window [pair_windows] {
        if {[dict get $window kind] eq "code"} {
            set width [expr {[dict get $window held] ? $held : "w_in"}]
            lappend found [list [expr {[dict get $window p] ? "P" : "P_N"}] $index $cells::lead $width]
            lappend found [list [expr {[dict get $window b] ? "B" : "B_N"}] $index [expr {$cells::lead + $late}] w_in]
        }
        incr index
    }
    return $found
}

proc stretch::active_low {pin} {
    return [expr {$pin in {RESET_B RESET_PAIR}}]
}

proc stretch::inputs {} {
    return {A D D_N RESET_B P P_N B B_N RESET_PAIR}
}

# PWL points of one input over the run. A reset pin starts low and rises at
# reset_rise in the first window, and every pulse leaves the pin's resting
# level for its width and comes back.
proc stretch::points {pin} {
    variable reset_rise
    set rest [expr {[active_low $pin] ? {{vdd}} : 0}]
    set active [expr {[active_low $pin] ? 0 : {{vdd}}}]
    if {[active_low $pin]} {
        set points [list 0 0 [gen::at 0 [time $reset_rise]] 0 [gen::at 0 "[time $reset_rise] + ramp"] $rest]
    } else {
        set points [list 0 0]
    }
    foreach pulse [lsort -index 1 -integer [lsearch -all -inline -exact -index 0 [pulses] $pin]] {
        lassign $pulse - index start width
        if {[string is double -strict $width]} {
            set width [time $width]
        }
        set start [time $start]
        lappend points \
            [gen::at $index $start] $rest \
            [gen::at $index "$start + ramp"] $active \
            [gen::at $index "$start + $width"] $active \
            [gen::at $index "$start + $width + ramp"] $rest
    }
    return $points
}

# Vectors that the runs write, after time.
proc stretch::columns {} {
    set columns [lmap net {a d d_n reset_b x} {string cat "v($net)"}]
    lappend columns vpwr#branch
    foreach net {p p_n b b_n reset_pair stretched stretched_n pair_x pair_x_n} {
        lappend columns "v($net)"
    }
    lappend columns vpwr_pair#branch
    return $columns
}

proc stretch::leak_columns {} {
    return {vpwr#branch v(x)}
}

# The two runs, each with the latch state that the first .ic puts on it.
proc stretch::runs {} {
    return {set_start 1 clear_start 0}
}

proc stretch::write {cell cdl path} {
    variable consumer
    variable dut_nets
    variable operand_nets
    variable complement_nets
    variable consumer_nets
    set ports [gen::ports $cell $cdl]
    set consumer_ports [gen::ports $consumer [file join [file dirname $cdl] $consumer.cdl]]

    set lines [list \
        "* ${cell}_tb: stretcher pulse bench, generated by benches/stretch.tcl" \
        "* xdut runs every window twice, from a set latch and from a clear one, beside" \
        "* a stretcher pair that feeds $consumer and is released by its outputs. Then" \
        "* the leakage with X low. benches/stretch_measure.tcl reads what the runs write." \
        "" \
        ".param lead = $cells::lead" \
        ".param ramp = {t_edge / 0.8}" \
        ".param start_set = 1" \
        ".param main_stop = {[window_count] * t_period}" \
        ".csparam main_stop_value = {main_stop}" \
        ".csparam vdd_value = {vdd}"]

    # The latch state at power-up. alterparam and reset between the runs
    # change it, and the nodeset keeps the leakage point on the clear state.
    foreach card {.ic .nodeset} {
        lappend lines "$card v(xdut.xb)={vdd * (1 - start_set)} v(xdut.xf)={vdd * start_set}"
    }

    lappend lines "" "vpwr vpwr 0 {vdd}" "vpwr_pair vpwr_pair 0 {vdd}" "vgnd vgnd 0 0"
    foreach pin [inputs] {
        lappend lines {*}[gen::pwl_source $pin [points $pin]]
    }
    lappend lines \
        [gen::instance_on xdut $cell $ports $dut_nets vpwr] \
        "cload_x x 0 {c_load}" \
        [gen::instance_on xp $cell $ports $operand_nets vpwr_pair] \
        [gen::instance_on xq $cell $ports $complement_nets vpwr_pair] \
        [gen::instance_on xpair $consumer $consumer_ports $consumer_nets vpwr_pair] \
        "cload_pair_x pair_x 0 {c_load}" \
        "cload_pair_x_n pair_x_n 0 {c_load}"

    lappend lines "" .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    set first 1
    foreach {run level} [runs] {
        lappend lines "* $run"
        if {!$first} {
            lappend lines "alterparam start_set = $level" reset
        }
        lappend lines "tran $cells::step \$&main_stop_value" "wrdata $run [join [columns] { }]"
        set first 0
    }

    # Leakage, from the last run's clear state
    lappend lines "* leakage"
    foreach pin [inputs] {
        set level [expr {[active_low $pin] ? "vdd_value" : 0}]
        lappend lines [gen::alter $pin [list 0 $level 1 $level]]
    }
    lappend lines op "wrdata leak [join [leak_columns] { }]" quit .endc .end
    gen::spill $path $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gen::deck_main stretch $argv
}
