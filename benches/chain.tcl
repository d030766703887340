# The chain bench of an SRDR cell: five copies in series through the cell's
# first input pair, so that every stage after the first is fed the pulse that
# its neighbour gives it. signoff runs this once for each corner on the
# extracted netlist. Each run evaluates the true rail and then the complement
# rail, once with no wire and once with wire on every rail, and a last run
# repeats the pulse bench's deepest code on one stage alone, to tie this
# bench's energies to that bench's.
#
#   tclsh benches/chain.tcl CELL

set here [file dirname [file normalize [info script]]]
source [file join $here limits.tcl]

namespace eval chain {
    variable stages 5

    # Wire on each rail between stages, F. With the next stage's input it
    # makes the drive load.
    variable wire 12.5e-15
    variable runs [list bare 0 wire $wire]

    # How long before stage 1's input the side inputs rise, and how long each
    # later stage may take to fire before its period could run into the next
    # evaluation, s.
    variable side_lead 300e-12
    variable stage_room 400e-12
}

# The pins of the cell in the corner's Liberty, read as the limits bench
# reads them.
proc chain::liberty {path cell} {
    return [limits::liberty $path $cell]
}

# The chain's pair and the outputs that follow it, as {true complement out
# out_n}: the cell's first input pair and its two output rails in order.
proc chain::pair {cell} {
    set info [cells::get $cell]
    return [concat [lindex [dict get $info pairs] 0] [lrange [dict get $info outputs] 0 1]]
}

# Levels of the other inputs under which the true output follows the true
# input of the pair and the complement output its complement, with nothing
# firing while the pair rests. The first complete side code that does this.
proc chain::side {cell} {
    lassign [pair $cell] true complement out out_n
    set cases [list {1 0} [list $out] {0 1} [list $out_n] {0 0} {}]
    foreach code [cells::codes $cell] {
        if {[lindex $code 0] != 1} {
            continue
        }
        set side [dict remove [cells::vector $cell $code] $true $complement]
        set follows 1
        foreach {levels expected} $cases {
            set vector [dict merge $side [list $true [lindex $levels 0] $complement [lindex $levels 1]]]
            if {[cells::firing $cell $vector] ne $expected} {
                set follows 0
                break
            }
        }
        if {$follows} {
            return $side
        }
    }
    error "chain: no side code of $cell lets $out follow $true and $out_n follow $complement"
}

# The evaluations of a run, each {rail input output}: the true rail first.
proc chain::evaluations {cell} {
    lassign [pair $cell] true complement out out_n
    return [list [list [bench::node $out] $true $out] [list [bench::node $out_n] $complement $out_n]]
}

# Times within each evaluation's slot, s: the side inputs' rise, stage 1's
# input pulse, the latest end of any stage's period, and the side inputs'
# fall. The second evaluation starts one slot after the first.
proc chain::timing {params} {
    variable stages
    variable side_lead
    variable stage_room
    set ramp [expr {[dict get $params t_edge] / 0.8}]
    set input [expr {$cells::lead + $side_lead}]
    set last [expr {$input + $ramp / 2 + ($stages - 1) * $stage_room + [dict get $params t_period]}]
    set fall [expr {$last + $cells::lead}]
    return [dict create ramp $ramp side $cells::lead input $input last $last fall $fall \
        slot [expr {$fall + $ramp + $cells::lead}]]
}

# PWL points of pulses that start at each time, as wide as asked at half
# swing.
proc chain::pulses {vdd ramp width starts} {
    set points {0 0}
    foreach start $starts {
        lappend points $start 0 [expr {$start + $ramp}] $vdd [expr {$start + $width}] $vdd [expr {$start + $width + $ramp}] 0
    }
    return [lmap value $points {format %.6g $value}]
}

proc chain::source {name net points} {
    return "$name $net 0 pwl([join $points { }])"
}

proc chain::alter {name points} {
    return "alter @$name\[pwl\] = \[ [join $points { }] \]"
}

# Nets of the chain: stage k's outputs are x1, x_n1 and so on, stage 1's
# pair is driven on a_in and a_n_in, and the side inputs share one net each.
proc chain::net {pin stage} {
    return [bench::node $pin]$stage
}

proc chain::columns {cell} {
    variable stages
    lassign [pair $cell] true complement out out_n
    set columns [list "v([bench::node $true]_in)" "v([bench::node $complement]_in)"]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend columns "v([net $out $stage])" "v([net $out_n $stage])"
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend columns vpwr$stage#branch
    }
    return $columns
}

proc chain::check_columns {cell} {
    lassign [pair $cell] true complement out out_n
    return [list "v(check_[bench::node $out])" "v(check_[bench::node $out_n])" vpwr_check#branch]
}

proc chain::write {cell pins params header netlist path} {
    variable stages
    variable runs
    set info [bench::get $cell]
    set ports [gen::ports $cell $netlist]
    set vdd [dict get $params vdd]
    set w_in [dict get $params w_in]
    set time [timing $params]
    set ramp [dict get $time ramp]
    set slot [dict get $time slot]
    lassign [pair $cell] true complement out out_n
    set side [side $cell]

    set lines [list \
        "* ${cell}_chain: five stages through the first input pair, written by benches/chain.tcl" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "" "vgnd vgnd 0 0"]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend lines "vpwr$stage vpwr$stage 0 {vdd}"
    }
    lappend lines "vpwr_check vpwr_check 0 {vdd}"

    # Stage 1's pair, one evaluation a slot, and the side inputs over both
    set driven [dict create]
    set index 0
    foreach evaluation [evaluations $cell] {
        set pin [lindex $evaluation 1]
        dict set driven [bench::node $pin]_in [pulses $vdd $ramp $w_in [list [expr {$index * $slot + [dict get $time input]}]]]
        incr index
    }
    set side_width [expr {[dict get $time fall] - [dict get $time side]}]
    set starts [list [dict get $time side] [expr {$slot + [dict get $time side]}]]
    dict for {pin level} $side {
        dict set driven [bench::node $pin] [expr {$level ? [pulses $vdd $ramp $side_width $starts] : {0 0 1 0}}]
    }
    dict for {net points} $driven {
        lappend lines [source v$net $net $points]
    }

    # The stages, with wire on every rail and the next input's pins on the last
    for {set stage 1} {$stage <= $stages} {incr stage} {
        if {$stage == 1} {
            set nets [dict create $true [bench::node $true]_in $complement [bench::node $complement]_in]
        } else {
            set nets [dict create $true [net $out [expr {$stage - 1}]] $complement [net $out_n [expr {$stage - 1}]]]
        }
        dict for {pin level} $side {
            dict set nets $pin [bench::node $pin]
        }
        dict set nets $out [net $out $stage]
        dict set nets $out_n [net $out_n $stage]
        lappend lines [gen::instance_on xstage$stage $cell $ports $nets vpwr$stage]
        foreach rail [list $out $out_n] {
            lappend lines "cwire_[net $rail $stage] [net $rail $stage] 0 0"
        }
    }
    foreach rail [list $out $out_n] pin [list $true $complement] {
        set load [expr {[limits::get $pins $cell $pin capacitance] * 1e-12}]
        lappend lines "cpin_[net $rail $stages] [net $rail $stages] 0 [format %.6g $load]"
    }

    # The calibration stage, idle until its own run
    set nets [dict create]
    foreach pin [dict get $info inputs] {
        dict set nets $pin check_[bench::node $pin]
        lappend lines [source vcheck_[bench::node $pin] check_[bench::node $pin] {0 0 1 0}]
    }
    foreach pin [dict get $info outputs] {
        dict set nets $pin check_[bench::node $pin]
    }
    lappend lines [gen::instance_on xcheck $cell $ports $nets vpwr_check]
    foreach pin [dict get $info outputs] {
        lappend lines "ccheck_[bench::node $pin] check_[bench::node $pin] 0 {c_load}"
    }

    lappend lines "" .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    set stop [format %.6g [expr {[llength [evaluations $cell]] * $slot}]]
    foreach {run wire} $runs {
        lappend lines "* $run"
        for {set stage 1} {$stage <= $stages} {incr stage} {
            foreach rail [list $out $out_n] {
                lappend lines "alter cwire_[net $rail $stage] = [format %.6g $wire]"
            }
        }
        lappend lines "tran $cells::step $stop" "wrdata $run [join [columns $cell] { }]"
    }

    # The calibration run, driven as the pulse bench drives its deepest code
    lappend lines "* check"
    dict for {net points} $driven {
        lappend lines [alter v$net {0 0 1 0}]
    }
    set pulsed [cells::high [cells::vector $cell [bench::deepest_code $cell]]]
    foreach pin $pulsed {
        lappend lines [alter vcheck_[bench::node $pin] [pulses $vdd $ramp $w_in [list $cells::lead]]]
    }
    lappend lines "tran $cells::step [format %.6g [dict get $params t_period]]" \
        "wrdata check [join [check_columns $cell] { }]" quit .endc .end

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# The 20 to 80% rise of the first edge that passes 80% of vdd between from
# and to, or the whole period where there is none, which fails any limit.
proc chain::slew {times values vdd from to period} {
    set tops [pulse::rises $times $values [expr {0.8 * $vdd}] $from $to]
    if {![llength $tops]} {
        return $period
    }
    set top [lindex $tops 0]
    set bottoms [pulse::rises $times $values [expr {0.2 * $vdd}] $from $top]
    if {![llength $bottoms]} {
        return $period
    }
    return [expr {$top - [lindex $bottoms end]}]
}

# Figures of one stage in one evaluation, its period starting at start: the
# firing rail's peak, the higher output at the period's end, the firing
# rail's slew and width and the stage's supply energy. A period that runs past
# the evaluation's slot has no clean end, and its rest counts as vdd.
proc chain::stage {data cell stage output start latest params} {
    lassign [pair $cell] true complement out out_n
    set vdd [dict get $params vdd]
    set period [dict get $params t_period]
    set end [expr {$start + $period}]
    set times [measure::column $data time]
    set wave [measure::column $data "v([net $output $stage])"]
    set rest 0
    foreach rail [list $out $out_n] {
        set rest [expr {max($rest, [pulse::at $times [measure::column $data "v([net $rail $stage])"] $end])}]
    }
    if {$end > $latest} {
        set rest $vdd
    }
    set supply [measure::column $data vpwr$stage#branch]
    return [dict create \
        peak [pulse::maximum $times $wave $start $end] \
        rest $rest \
        slew [slew $times $wave $vdd $start $end $period] \
        width [pulse::width $times $wave [expr {$vdd / 2}] $start $end] \
        energy [expr {0.0 - $vdd * [pulse::integral $times $supply $start $end]}]]
}

# Every stage of one evaluation, each period starting where the stage's input
# passes half swing. Where a stage never fires, the next one's period starts
# where its own did, so that every stage still gives numbers.
proc chain::evaluation {data cell input output offset params} {
    variable stages
    set vdd [dict get $params vdd]
    set period [dict get $params t_period]
    set time [timing $params]
    set times [measure::column $data time]
    set source "v([bench::node $input]_in)"
    set crossings [pulse::rises $times [measure::column $data $source] [expr {$vdd / 2}] $offset [expr {$offset + [dict get $time slot]}]]
    if {![llength $crossings]} {
        error "chain: stage 1's input $input gives no pulse at [format %.4g $offset] s"
    }
    set start [lindex $crossings 0]
    set latest [expr {$offset + [dict get $time last] + 1e-15}]
    set found {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend found [stage $data $cell $stage $output $start $latest $params]
        set wave [measure::column $data "v([net $output $stage])"]
        set rises [pulse::rises $times $wave [expr {$vdd / 2}] $start [expr {$start + $period}]]
        if {[llength $rises]} {
            set start [lindex $rises 0]
        }
    }
    return $found
}

# The gated figures and every stage's own, from the waveforms in folder.
proc chain::figures {cell pins params folder} {
    variable runs
    set vdd [dict get $params vdd]
    set period [dict get $params t_period]
    set slot [dict get [timing $params] slot]
    set columns [columns $cell]
    set stop [expr {[llength [evaluations $cell]] * $slot}]

    set stages {}
    foreach {run wire} $runs {
        set data [pulse::read [file join $folder $run] $columns $stop]
        set index 0
        foreach evaluation [evaluations $cell] {
            lassign $evaluation rail input output
            dict set stages $run $rail [evaluation $data $cell $input $output [expr {$index * $slot}] $params]
            incr index
        }
    }

    set check [pulse::read [file join $folder check] [check_columns $cell] $period]
    set supply [measure::column $check vpwr_check#branch]
    set check_energy [expr {0.0 - $vdd * [pulse::integral [measure::column $check time] $supply 0 $period]}]

    set figures [judge $cell $pins $params $stages]
    dict set figures chain_check_fj [expr {$check_energy * 1e15}]
    dict for {run rails} $stages {
        dict for {rail list} $rails {
            set number 1
            foreach found $list {
                set prefix chain_${run}_stage${number}_$rail
                dict set figures ${prefix}_peak_pct [expr {100.0 * [dict get $found peak] / $vdd}]
                dict set figures ${prefix}_rest_pct [expr {100.0 * [dict get $found rest] / $vdd}]
                dict set figures ${prefix}_slew_ps [expr {[dict get $found slew] * 1e12}]
                dict set figures ${prefix}_width_ps [expr {[dict get $found width] * 1e12}]
                dict set figures ${prefix}_energy_fj [expr {[dict get $found energy] * 1e15}]
                incr number
            }
        }
    }
    return $figures
}

# The worst of the stages: the lowest peak, the highest rest, the least
# slew margin at an input that a stage drives and the largest slew there,
# the largest energy over the first stage's in the same evaluation, and the
# largest growth of width from a stage to the next. stages holds each run's
# stage figures by rail.
proc chain::judge {cell pins params stages} {
    set vdd [dict get $params vdd]
    set peak Inf
    set rest 0
    set margin Inf
    set slew_most 0
    set ratio 0
    set growth -Inf
    set inputs [dict create]
    foreach evaluation [evaluations $cell] {
        lassign $evaluation rail input
        dict set inputs $rail $input
    }
    dict for {run rails} $stages {
        dict for {rail list} $rails {
            set limit [expr {[limits::get $pins $cell [dict get $inputs $rail] max_transition] * 1e-9}]
            set first [dict get [lindex $list 0] energy]
            if {$first <= 0} {
                error "chain: the first stage of the $run run draws no energy in its $rail evaluation"
            }
            set previous ""
            foreach found $list {
                set peak [expr {min($peak, [dict get $found peak])}]
                set rest [expr {max($rest, [dict get $found rest])}]
                set ratio [expr {max($ratio, [dict get $found energy] / $first)}]
                if {$previous ne ""} {
                    set growth [expr {max($growth, [dict get $found width] - [dict get $previous width])}]
                }
                set previous $found
            }

            # The last stage drives only the pins' capacitance
            foreach found [lrange $list 0 end-1] {
                set slew [dict get $found slew]
                set slew_most [expr {max($slew_most, $slew)}]
                set margin [expr {min($margin, $limit - $slew)}]
            }
        }
    }
    return [dict create \
        chain_peak_pct [expr {100.0 * $peak / $vdd}] \
        chain_rest_pct [expr {100.0 * $rest / $vdd}] \
        chain_slew_margin_ps [expr {$margin * 1e12}] \
        chain_slew_ps [expr {$slew_most * 1e12}] \
        chain_energy_ratio $ratio \
        chain_growth_ps [expr {$growth * 1e12}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gen::command_main chain $argv
}
