# Waveforms that ngspice's wrdata writes, and the measures the benches take
# on them. Values between points are interpolated linearly.

namespace eval pulse {}

proc pulse::fail {path text} {
    error "pulse: $path: $text"
}

proc pulse::lines {path} {
    if {![file readable $path]} {
        fail $path "the file is missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return [split [string trim $text] \n]
}

# A transient run written with wr_singlescale and wr_vecnames: a header of
# vector names, then one row of numbers per time point. The run must reach
# stop, so a file cut short fails instead of measuring what is there.
proc pulse::read {path columns stop} {
    set lines [lines $path]
    set names [concat time $columns]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        fail $path "no header of vector names"
    }
    if {$header ne $names} {
        fail $path "the columns are '$header', not '$names'"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail $path "line $number has [llength $fields] fields, not $width"
        }
        set index 0
        foreach value $fields {
            if {![string is double -strict $value]} {
                fail $path "line $number: '$value' is no number"
            }
            lset columns $index end+1 $value
            incr index
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            fail $path "line $number goes back in time"
        }
        set previous $time
    }
    if {$number < 3} {
        fail $path "fewer than two time points"
    }
    if {$previous < $stop * (1 - 1e-9)} {
        fail $path "the run ends at $previous s, short of $stop s"
    }
    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

# One value of an operating point: a header of two names, then one row.
proc pulse::read_point {path column} {
    set lines [lines $path]
    if {[llength $lines] != 2} {
        fail $path "[llength $lines] lines, not a header and one row"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    set index [lsearch -exact $names $column]
    if {$index < 0 || [llength $values] != [llength $names]} {
        fail $path "no value of $column"
    }
    set value [lindex $values $index]
    if {![string is double -strict $value]} {
        fail $path "'$value' is no number"
    }
    return $value
}

# The last point at or before t, by bisection.
proc pulse::index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {
        return 0
    }
    if {$t >= [lindex $times $high]} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc pulse::at {times values t} {
    set i [index $times $t]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i == [llength $times] - 1} {
        return $v0
    }
    set t1 [lindex $times $i+1]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Crossings of a level between from and to, each as {time direction}, with
# direction 1 going up and -1 going down. A point on the level counts as above.
# The segment that holds to is searched too, up to to.
proc pulse::crossings {times values level from to} {
    set found {}
    set i [index $times $from]
    set last [expr {min([index $times $to] + 1, [llength $times] - 1)}]
    for {} {$i < $last} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {($v0 < $level) == ($v1 < $level)} {
            continue
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        if {$t < $from || $t >= $to} {
            continue
        }
        lappend found [list $t [expr {$v1 >= $level ? 1 : -1}]]
    }
    return $found
}

proc pulse::rises {times values level from to} {
    return [lmap crossing [crossings $times $values $level $from $to] {
        if {[lindex $crossing 1] != 1} continue
        lindex $crossing 0
    }]
}

proc pulse::falls {times values level from to} {
    return [lmap crossing [crossings $times $values $level $from $to] {
        if {[lindex $crossing 1] != -1} continue
        lindex $crossing 0
    }]
}

# Highest or lowest value between from and to, the ends included.
proc pulse::extreme {mode times values from to} {
    set result [at $times $values $from]
    set end [at $times $values $to]
    set result [expr {$mode eq "max" ? max($result, $end) : min($result, $end)}]
    set i [expr {[index $times $from] + 1}]
    set last [index $times $to]
    for {} {$i <= $last} {incr i} {
        set v [lindex $values $i]
        set result [expr {$mode eq "max" ? max($result, $v) : min($result, $v)}]
    }
    return $result
}

proc pulse::maximum {times values from to} {
    return [extreme max $times $values $from $to]
}

proc pulse::minimum {times values from to} {
    return [extreme min $times $values $from $to]
}

# Trapezoidal integral between from and to.
proc pulse::integral {times values from to} {
    set sum 0.0
    set t0 $from
    set v0 [at $times $values $from]
    set i [expr {[index $times $from] + 1}]
    set last [index $times $to]
    for {} {$i <= $last} {incr i} {
        set t1 [lindex $times $i]
        set v1 [lindex $values $i]
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [at $times $values $to]
    return [expr {$sum + ($to - $t0) * ($v0 + $v1) / 2}]
}

# Width at level of the first pulse that rises between from and to and falls
# again before to, or 0 where either edge is missing.
proc pulse::width {times values level from to} {
    set rises [rises $times $values $level $from $to]
    if {![llength $rises]} {
        return 0
    }
    set start [lindex $rises 0]
    set falls [falls $times $values $level $start $to]
    if {![llength $falls]} {
        return 0
    }
    return [expr {[lindex $falls 0] - $start}]
}
