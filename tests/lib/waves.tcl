# Piecewise-linear waveforms with known answers, written as ngspice's wrdata
# writes them, for the bench measure tests.

namespace eval waves {
    variable edge 20e-12
}

proc waves::at {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    if {$t <= $previous_t} {
        return $previous_v
    }
    foreach {time value} [lrange $points 2 end] {
        if {$t <= $time} {
            if {$time == $previous_t} {
                return $value
            }
            return [expr {$previous_v + ($value - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    return $previous_v
}

# A file with one time column and the named columns, sampled at every
# breakpoint of every column between 0 and stop.
proc waves::write {path columns stop} {
    set times [list 0.0 $stop]
    dict for {name points} $columns {
        foreach {t v} $points {
            if {$t >= 0 && $t <= $stop} {
                lappend times $t
            }
        }
    }
    set times [lsort -real -unique $times]
    set handle [open $path w]
    puts $handle " [join [concat time [dict keys $columns]] {  }]"
    foreach t $times {
        set row [list [format %.10e $t]]
        dict for {name points} $columns {
            lappend row [format %.10e [at $points $t]]
        }
        puts $handle " [join $row {  }]"
    }
    close $handle
    return $path
}

# Points of a level that steps to each {time level} in turn with the edge time.
proc waves::steps {start changes} {
    variable edge
    set points [list 0.0 $start]
    set level $start
    foreach change $changes {
        lassign $change time next
        lappend points [expr {$time - $edge / 2}] $level [expr {$time + $edge / 2}] $next
        set level $next
    }
    return $points
}

# The main run of an SRDR cell as the bench's windows would see an ideal
# cell: each input pulses as the deck drives it, the expected rail of each
# evaluation rises delay after its inputs at half swing and falls width later,
# every node rests at vdd, the reset net is low while the rail is high, and
# the supply gives current for 200 ps of each evaluation. Each window is a dict that a test may change before drawing:
# pulses {{rail rise width peak rest}} (width "" never falls, rest is the
# level after the fall until the window ends), current, and dips
# {{column time level}} that hold a node at level from time to the window's end,
# and reset_low, the level the reset net falls to (0 unless given).
proc waves::plan {cell params} {
    set vdd [dict get $params vdd]
    set period [dict get $params t_period]
    set ramp [expr {[dict get $params t_edge] / 0.8}]
    set plan {}
    set index 0
    foreach window [bench::windows $cell] {
        set from [expr {$index * $period}]
        set entry [dict create window $window from $from pulses {} current 0 dips {}]
        if {[dict get $window kind] eq "eval"} {
            set rise [expr {$from + $cells::lead + $ramp / 2 + 100e-12}]
            set rail [bench::window_rail $cell $window]
            dict set entry pulses [list [list $rail $rise 200e-12 $vdd 0]]
            dict set entry current 100e-6
        }
        lappend plan $entry
        incr index
    }
    return $plan
}

proc waves::draw {cell params plan} {
    variable edge
    set info [bench::get $cell]
    set vdd [dict get $params vdd]
    set period [dict get $params t_period]
    set ramp [expr {[dict get $params t_edge] / 0.8}]
    set w_in [dict get $params w_in]
    set stop [expr {[llength $plan] * $period}]

    set changes [dict create]
    foreach pin [dict get $info inputs] {
        dict set changes v([bench::node $pin]) {}
    }
    foreach pin [dict get $info outputs] {
        dict set changes v([bench::node $pin]) {}
    }
    foreach {rail node} [dict get $info nodes] {
        dict set changes v(xdut.$node) {}
    }
    foreach node [dict get $info internal] {
        dict set changes v(xdut.$node) {}
    }
    set reset v(xdut.[dict get $info reset])
    dict set changes $reset {}
    set current {}

    foreach entry $plan {
        set window [dict get $entry window]
        set from [dict get $entry from]
        set to [expr {$from + $period}]
        set start [expr {$from + $cells::lead}]
        foreach pin [bench::driven $cell $window] {
            set column v([bench::node $pin])
            if {[dict get $window kind] eq "glitch"} {
                set level [expr {[dict get $params glitch_amp] * $vdd}]
                set rise [dict get $params glitch_edge]
                set flat [dict get $params glitch_w]
            } else {
                set level $vdd
                set rise $ramp
                set flat [expr {$w_in - $ramp}]
            }
            dict lappend changes $column [list $start 0 [expr {$start + $rise}] $level \
                [expr {$start + $rise + $flat}] $level [expr {$start + 2 * $rise + $flat}] 0]
        }
        foreach pulse [dict get $entry pulses] {
            lassign $pulse rail rise width peak rest
            set column v([bench::node $rail])
            set points [list [expr {$rise - $edge / 2}] 0 [expr {$rise + $edge / 2}] $peak]
            if {$width ne ""} {
                lappend points [expr {$rise + $width - $edge / 2}] $peak [expr {$rise + $width + $edge / 2}] $rest
                if {$rest != 0} {
                    lappend points $to $rest [expr {$to + $edge}] 0
                }
            }
            dict lappend changes $column $points

            # The reset net is low while the rail is high, one edge later.
            set low [expr {$rise + $edge / 2}]
            set high [expr {$width ne "" ? $rise + $width + $edge / 2 : $to}]
            set floor [expr {[dict exists $entry reset_low] ? [dict get $entry reset_low] : 0}]
            dict lappend changes $reset [list $low $vdd [expr {$low + $edge}] $floor $high $floor [expr {$high + $edge}] $vdd]
        }
        foreach dip [dict get $entry dips] {
            lassign $dip column time level
            dict lappend changes $column [list [expr {$time - $edge}] $vdd $time $level $to $level [expr {$to + $edge}] $vdd]
        }
        if {[dict get $entry current] != 0} {
            lappend current [expr {$start + $ramp}] 0 [expr {$start + $ramp + 1e-15}] [expr {-[dict get $entry current]}] \
                [expr {$start + $ramp + 200e-12}] [expr {-[dict get $entry current]}] [expr {$start + $ramp + 200e-12 + 1e-15}] 0
        }
    }

    set columns [dict create]
    foreach name [bench::main_columns $cell] {
        if {$name eq "vpwr#branch"} {
            dict set columns $name [concat 0.0 0 $current]
            continue
        }
        set base [expr {[string match v(xdut.* $name] ? $vdd : 0}]
        set points [list 0.0 $base]
        foreach piece [dict get $changes $name] {
            lappend points {*}$piece
        }
        dict set columns $name $points
    }
    return [list $columns $stop]
}
