# Reads a characterisation results file into figures for the Liberty writer.
# Any line it cannot read, a missing file or a missing end line is an error
# that names the file and the cell, never a figure left out.

source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval results {
    # Energy that a supply current still moving at the end of a run may
    # misstate, in J, before the run counts as unsettled.
    variable unsettled 0.5e-15
}

proc results::fail {path cell text} {
    error "results of $cell in $path: $text"
}

proc results::number {path cell line value} {
    if {![string is double -strict $value]} {
        fail $path $cell "line $line: '$value' is no number"
    }
    return $value
}

# name=value words after the fixed fields, all of which must be numbers.
proc results::fields {path cell line words names} {
    set found [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z0-9_]+)=(.*)$} $word -> name value]} {
            fail $path $cell "line $line: cannot read '$word'"
        }
        dict set found $name [number $path $cell $line $value]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail $path $cell "line $line: no $name"
        }
    }
    return $found
}

proc results::vector {path cell line text} {
    set vector [dict create]
    if {$text eq "-"} {
        return $vector
    }
    foreach word [split $text /] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $word -> pin level]} {
            fail $path $cell "line $line: cannot read the state '$text'"
        }
        dict set vector $pin $level
    }
    return $vector
}

proc results::prefixed {prefix pins} {
    return [lmap pin $pins {string cat $prefix $pin}]
}

proc results::by_output {values prefix outputs} {
    set found [dict create]
    foreach output $outputs {
        dict set found $output [dict get $values $prefix$output]
    }
    return $found
}

# The complete code that a vector of every input drives.
proc results::code {path cell line vector} {
    set code {}
    foreach pair [dict get [cells::get $cell] pairs] {
        lassign $pair true complement
        if {![dict exists $vector $true] || ![dict exists $vector $complement]
                || [dict get $vector $true] == [dict get $vector $complement]} {
            fail $path $cell "line $line: the state is no complete code"
        }
        lappend code [dict get $vector $true]
    }
    if {[dict size $vector] != 2 * [llength $code]} {
        fail $path $cell "line $line: the state drives pins that are in no pair"
    }
    return $code
}

# The slews of a run's pulsed inputs, as pin=ns words joined by slashes,
# sorted by pin so that equal runs give equal keys.
proc results::slews {path cell line text} {
    set slews [dict create]
    foreach word [split $text /] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> pin value]} {
            fail $path $cell "line $line: cannot read the slews '$text'"
        }
        dict set slews $pin [number $path $cell $line $value]
    }
    return [lsort -stride 2 -index 0 $slews]
}

# The internal energy of the firing and self-reset phases of one pulse-mode
# run. Each phase is what the supplies give beyond their standing current at
# the end, less what they put into the load while the output rose in that
# phase, which over both phases is the load's C V2.
proc results::energy {path cell line values load vdd} {
    variable unsettled
    dict with values {
        set drift [expr {$vdd * (abs($ipwr - $ipwr_early) + abs($ipb - $ipb_early)) * ($end - $start)}]
        set fire_time [expr {$boundary - $start}]
        set reset_time [expr {$end - $boundary}]
        set fire [expr {$vdd * (-($q_fire - $ipwr * $fire_time) - ($qb_fire - $ipb * $fire_time)) \
            - $load * $vdd * ($v_boundary - $v_start)}]
        set reset [expr {$vdd * (-($q_reset - $ipwr * $reset_time) - ($qb_reset - $ipb * $reset_time)) \
            - $load * $vdd * ($v_peak - $v_boundary)}]
    }
    if {$fire_time <= 0 || $reset_time <= 0} {
        fail $path $cell "line $line: the reset net does not fall inside the run"
    }
    if {$drift > $unsettled} {
        fail $path $cell "line $line: the supply current has not settled by the end of the run"
    }
    return [list fired 1 peak $v_peak fire $fire reset $reset]
}

# Returns a dict of arcs, energies, capacitance, leakage and pulses, with
# energies in J, times in s and capacitance in F.
proc results::read {path cell vdd} {
    if {![file readable $path]} {
        fail $path $cell "the file is missing"
    }
    set handle [open $path]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle

    set header [lindex $lines 0]
    if {![regexp {^# (\S+) (\S+) } $header -> named corner] || $named ne $cell} {
        fail $path $cell "the first line does not name the cell"
    }

    set figures [dict create corner $corner arcs {} energies {} capacitance {} leakage {} pulses {} drives {} \
        loops {} transitions {} limits {} test_pulse {}]
    set count 0
    set ended 0
    set number 1
    foreach text [lrange $lines 1 end] {
        incr number
        if {$ended} {
            fail $path $cell "line $number follows the end line"
        }
        set words [split [string trim $text]]
        switch -- [lindex $words 0] {
            arc {
                if {[llength $words] != 10} {
                    fail $path $cell "line $number: an arc line has 10 words"
                }
                lassign $words - related output edge side slew load
                set side [vector $path $cell $number $side]
                set slew [number $path $cell $number $slew]
                set load [number $path $cell $number $load]
                set values [fields $path $cell $number [lrange $words 7 end] {delay t20 t80}]
                dict set figures arcs [list $related $output $edge $side $slew $load] \
                    [list delay [dict get $values delay] transition [expr {abs([dict get $values t80] - [dict get $values t20])}]]
            }
            energy {
                lassign $words - related output side slew load
                vector $path $cell $number $side
                set slew [number $path $cell $number $slew]
                set load [number $path $cell $number $load]
                set key [list $related $output $slew $load]
                if {[lindex $words 6] eq "unfired"} {
                    if {[llength $words] != 8} {
                        fail $path $cell "line $number: an unfired energy line has 8 words"
                    }
                    set values [fields $path $cell $number [lrange $words 7 end] {v_peak}]
                    dict set figures energies $key [list fired 0 peak [dict get $values v_peak]]
                } else {
                    if {[llength $words] != 20} {
                        fail $path $cell "line $number: an energy line has 20 words"
                    }
                    set values [fields $path $cell $number [lrange $words 6 end] \
                        {boundary q_fire qb_fire q_reset qb_reset v_start v_boundary ipwr ipb ipwr_early ipb_early v_peak start end}]
                    dict set figures energies $key [energy $path $cell $number $values [expr {$load * 1e-12}] $vdd]
                }
            }
            capacitance {
                if {[llength $words] != 10} {
                    fail $path $cell "line $number: a capacitance line has 10 words"
                }
                lassign $words - pin edge kind side
                vector $path $cell $number $side
                set values [fields $path $cell $number [lrange $words 7 end] {qin iin window}]
                dict with values {
                    set farads [expr {abs($qin - $iin * $window) / $vdd}]
                }
                dict set figures capacitance [list $pin $edge $kind] $farads
            }
            leakage {
                set state [vector $path $cell $number [lindex $words 1]]
                set values [fields $path $cell $number [lrange $words 2 end] {power}]
                dict set figures leakage $state $values
            }
            pulse {
                set outputs [dict get [cells::get $cell] outputs]
                if {[llength $words] != 6 + [llength $outputs]} {
                    fail $path $cell "line $number: a pulse line has [expr {6 + [llength $outputs]}] words"
                }
                lassign $words - related output side width
                vector $path $cell $number $side
                set width [number $path $cell $number $width]
                set values [fields $path $cell $number [lrange $words 5 end] [concat [prefixed load_ $outputs] peak]]
                dict set figures pulses [list $related $output $width] \
                    [dict create peak [dict get $values peak] loads [by_output $values load_ $outputs]]
            }
            drive {
                set outputs [dict get [cells::get $cell] outputs]
                set names [concat [prefixed peak_ $outputs] [prefixed end_ $outputs]]
                if {[llength $words] != 3 + [llength $names]} {
                    fail $path $cell "line $number: a drive line has [expr {3 + [llength $names]}] words"
                }
                set code [code $path $cell $number [vector $path $cell $number [lindex $words 1]]]
                set point [number $path $cell $number [lindex $words 2]]
                set values [fields $path $cell $number [lrange $words 3 end] $names]
                dict set figures drives [list $code $point] \
                    [dict create peaks [by_output $values peak_ $outputs] ends [by_output $values end_ $outputs]]
            }
            loop {
                lassign $words - related output side width
                vector $path $cell $number $side
                set width [number $path $cell $number $width]
                if {[lindex $words 5] eq "unfired"} {
                    if {[llength $words] != 7} {
                        fail $path $cell "line $number: an unfired loop line has 7 words"
                    }
                    set values [fields $path $cell $number [lrange $words 6 end] {peak}]
                    dict set figures loops [list $related $output] [dict create input $width peak [dict get $values peak]]
                } else {
                    if {[llength $words] != 8} {
                        fail $path $cell "line $number: a loop line has 8 words"
                    }
                    set values [fields $path $cell $number [lrange $words 5 end] {peak rise fall}]
                    dict set figures loops [list $related $output] [dict merge [dict create input $width] $values]
                }
            }
            transition {
                set outputs [dict get [cells::get $cell] outputs]
                set names [concat [prefixed load_ $outputs] [prefixed peak_ $outputs] [prefixed end_ $outputs]]
                if {[llength $words] != 4 + [llength $names]} {
                    fail $path $cell "line $number: a transition line has [expr {4 + [llength $names]}] words"
                }
                set code [code $path $cell $number [vector $path $cell $number [lindex $words 1]]]
                set slews [slews $path $cell $number [lindex $words 2]]
                set width [number $path $cell $number [lindex $words 3]]
                set values [fields $path $cell $number [lrange $words 4 end] $names]
                dict set figures transitions [list $code $slews $width] [dict create \
                    loads [by_output $values load_ $outputs] peaks [by_output $values peak_ $outputs] ends [by_output $values end_ $outputs]]
            }
            limit {
                if {[llength $words] != 3} {
                    fail $path $cell "line $number: a limit line has 3 words"
                }
                lassign $words - pin slew
                if {$pin ni [dict get [cells::get $cell] inputs]} {
                    fail $path $cell "line $number: $pin is no input"
                }
                dict set figures limits $pin [number $path $cell $number $slew]
            }
            test_pulse {
                if {[llength $words] != 3 || [dict get $figures test_pulse] ne ""} {
                    fail $path $cell "line $number: a file has one test_pulse line of 3 words"
                }
                dict set figures test_pulse [dict create width [number $path $cell $number [lindex $words 1]] from [lindex $words 2]]
            }
            end {
                if {[llength $words] != 2 || [lindex $words 1] != $count} {
                    fail $path $cell "line $number: the end line counts [lindex $words 1] results, the file holds $count"
                }
                set ended 1
                continue
            }
            default {
                fail $path $cell "line $number: cannot read '$text'"
            }
        }
        incr count
    }
    if {!$ended} {
        fail $path $cell "the file is truncated: no end line"
    }
    return $figures
}

# The worst side state of one arc at one grid point: the slowest delay, with
# the transition of that same run.
proc results::arc {figures related output edge slew load} {
    set worst {}
    dict for {key values} [dict get $figures arcs] {
        lassign $key r o e side s l
        if {$r ne $related || $o ne $output || $e ne $edge || $s != $slew || $l != $load} {
            continue
        }
        if {$worst eq "" || [dict get $values delay] > [dict get $worst delay]} {
            set worst $values
        }
    }
    if {$worst eq ""} {
        error "results: no run of the arc $related to $output ($edge) at slew $slew, load $load"
    }
    return $worst
}

# The pulse-mode run of one arc at one grid point: whether it fired, the
# output's peak, and where it fired the energies of both phases.
proc results::energies {figures related output slew load} {
    dict for {key values} [dict get $figures energies] {
        lassign $key r o s l
        if {$r eq $related && $o eq $output && $s == $slew && $l == $load} {
            return $values
        }
    }
    error "results: no energy run of the arc $related to $output at slew $slew, load $load"
}

# The input pin's min_pulse_width in ps, measured as the bench's fire widths
# are. A limit outside the scan fails, since the scan has not found it.
proc results::pulse_width {figures related output vdd} {
    set peaks [dict create]
    dict for {key run} [dict get $figures pulses] {
        lassign $key r o width
        if {$r eq $related && $o eq $output} {
            dict set peaks $width [dict get $run peak]
        }
    }
    if {![dict size $peaks]} {
        error "results: no pulse runs of $related to $output"
    }
    set widths [lsort -real [dict keys $peaks]]
    set least [cells::fire_width $peaks $vdd]
    if {$least > [lindex $widths end]} {
        error "results: even the widest pulse on $related gives no full pulse on $output"
    }
    if {$least == [lindex $widths 0]} {
        error "results: the narrowest scanned pulse on $related still fires $output, so the scan does not find the limit"
    }
    return $least
}

# A pin's min_pulse_width in ps: the widest over its arcs, so that every
# wider pulse fires whichever output the side inputs select.
proc results::pin_pulse_width {figures cell pin vdd} {
    set widest ""
    foreach arc [dict get [cells::get $cell] arcs] {
        lassign $arc related output
        if {$related ne $pin} {
            continue
        }
        set width [pulse_width $figures $related $output $vdd]
        if {$widest eq "" || $width > $widest} {
            set widest $width
        }
    }
    if {$widest eq ""} {
        error "results: $cell has no arc from $pin"
    }
    return $widest
}

# One drive run of a complete code at a table load.
proc results::drive_run {figures cell code load} {
    dict for {key run} [dict get $figures drives] {
        lassign $key c l
        if {$c eq $code && $l == $load} {
            return $run
        }
    }
    error "results: no drive run of $cell for code [join $code {}] at [format %.6g $load]"
}

# Whether the codes that fire an output each give a full pulse in their drive
# runs at one load.
proc results::full_at {figures cell output load vdd} {
    foreach code [cells::codes $cell] {
        if {[cells::expected $cell $code] ne $output} {
            continue
        }
        set run [drive_run $figures $cell $code $load]
        if {![cells::full [dict get $run peaks $output] [dict values [dict get $run ends]] $vdd]} {
            return 0
        }
    }
    return 1
}

# An output's max_capacitance in pF: the heaviest table load up to which every
# code that fires the output gives a full pulse on the specification's pulse,
# with that load on each output.
proc results::max_capacitance {figures cell output vdd} {
    set limit ""
    foreach load $cells::loads {
        if {![full_at $figures $cell $output $load $vdd]} {
            break
        }
        set limit $load
    }
    if {$limit eq ""} {
        error "results: $cell gives no full pulse on $output even into [lindex $cells::loads 0] pF"
    }
    return $limit
}

# The cell's loop width in ps: the narrowest output pulse at half swing over
# its arcs, each input pulsed at its own min_pulse_width into the lightest
# table load.
proc results::loop_width {figures cell} {
    set least Inf
    foreach arc [dict get [cells::get $cell] arcs] {
        lassign $arc related output
        if {![dict exists $figures loops [list $related $output]]} {
            error "results: no loop run of $cell from $related to $output"
        }
        set run [dict get $figures loops [list $related $output]]
        if {![dict exists $run rise]} {
            error "results: $cell gives no pulse on $output from $related at its min_pulse_width into the lightest load"
        }
        set width [expr {([dict get $run fall] - [dict get $run rise]) * 1e12}]
        if {$width <= 0} {
            error "results: the loop run of $cell from $related to $output has no width"
        }
        set least [expr {min($least, $width)}]
    }
    return $least
}

# The max_transition runs' test pulse in whole ps: the narrowest of the given
# loop widths, rounded down.
proc results::test_pulse_width {loops} {
    return [expr {int(floor([tcl::mathfunc::min {*}$loops]))}]
}

# Whether a transition run gave a full pulse on the code's output.
proc results::full_run {cell code run vdd} {
    set output [cells::expected $cell $code]
    return [cells::full [dict get $run peaks $output] [dict values [dict get $run ends]] $vdd]
}

# Whether a passing transition run of a code at the file's test pulse had
# the given slews, or a slower one on the pins named slower.
proc results::backed {figures cell code slews slower vdd} {
    set width [dict get $figures test_pulse width]
    dict for {key run} [dict get $figures transitions] {
        lassign $key c run_slews run_width
        if {$c ne $code || $run_width != $width || ![full_run $cell $code $run $vdd]} {
            continue
        }
        set covered [expr {[dict size $run_slews] == [dict size $slews]}]
        dict for {pin slew} $slews {
            if {![dict exists $run_slews $pin]} {
                set covered 0
                continue
            }
            set ran [dict get $run_slews $pin]
            if {$pin in $slower ? $ran < $slew - 1e-9 : abs($ran - $slew) > 1e-9} {
                set covered 0
            }
        }
        if {$covered} {
            return 1
        }
    }
    return 0
}

# An input's max_transition in ns, from the limit that the search wrote. A
# limit must rest on passing runs, each code that pulses the input once with
# it at the limit or slower and the other inputs at the specification's
# edges, and once with every input of the code at its own limit.
proc results::max_transition {figures cell pin vdd edge} {
    if {![dict exists $figures limits $pin]} {
        error "results: no max_transition of $cell pin $pin"
    }
    if {[dict get $figures test_pulse] eq ""} {
        error "results: the transition runs of $cell name no test pulse"
    }
    set limit [dict get $figures limits $pin]
    foreach code [cells::codes $cell] {
        set pulsed [cells::high [cells::vector $cell $code]]
        if {$pin ni $pulsed} {
            continue
        }
        set alone [dict create]
        set together [dict create]
        foreach other $pulsed {
            if {![dict exists $figures limits $other]} {
                error "results: no max_transition of $cell pin $other"
            }
            dict set alone $other [expr {$other eq $pin ? $limit : $edge}]
            dict set together $other [dict get $figures limits $other]
        }
        foreach {kind slews slower} [list alone $alone [list $pin] together $together {}] {
            if {![backed $figures $cell $code $slews $slower $vdd]} {
                error "results: the max_transition $limit ns of $cell pin $pin has no passing run of code [join $code {}] with [expr {$kind eq "alone" ? "the other inputs at the specification's edges" : "every input at its own limit"}]"
            }
        }
    }
    return $limit
}

# Every run that should carry each output's max_capacitance does.
proc results::check_loads {figures cell limits} {
    foreach kind {pulses transitions} {
        dict for {key run} [dict get $figures $kind] {
            dict for {output load} [dict get $run loads] {
                set limit [dict get $limits $output]
                if {abs($load - $limit) > 1e-6 * $limit} {
                    error "results: a [string trimright $kind s] run of $cell ($key) loads $output with $load pF, not its max_capacitance $limit pF"
                }
            }
        }
    }
}
