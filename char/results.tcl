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

    set figures [dict create corner $corner arcs {} energies {} capacitance {} leakage {} pulses {}]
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
                if {[llength $words] != 6} {
                    fail $path $cell "line $number: a pulse line has 6 words"
                }
                lassign $words - related output side width
                vector $path $cell $number $side
                set width [number $path $cell $number $width]
                set values [fields $path $cell $number [lrange $words 5 end] {peak}]
                dict set figures pulses [list $related $output $width] [dict get $values peak]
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
    dict for {key peak} [dict get $figures pulses] {
        lassign $key r o width
        if {$r eq $related && $o eq $output} {
            dict set peaks $width $peak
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
