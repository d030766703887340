# The SRDR reset rule on a cell's extracted netlist, read from the path given
# or from $SIGNOFF_NETLIST. It solves the gates in front of rstb at switch
# level to show that rstb is the NOR of the two output rails, directly or
# through one non-inverting buffer, then walks every chain of pfets from VPWR
# to a dynamic or stack node and judges each device by the net on its gate.
# It prints reset_rule = 1 or 0 with a line on what it found, and a netlist it
# cannot read is an error.

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here netlist.tcl]

namespace eval rule {
    variable supply VPWR
    variable ground VGND

    # Largest gate the solver takes apart, beyond which a net counts as no
    # static gate.
    variable most_inputs 6
    variable most_devices 16

    # A non-inverting buffer is two inverters.
    variable most_inverters 2

    # The walk from VPWR gives 0 past this many pfet paths, finished or not,
    # so that a mesh of parallel pfets cannot stall the rule. The extracted
    # srdr_and2_1 takes under twenty.
    variable most_paths 256
}

# Devices whose channel reaches net through other non-supply nets.
proc rule::channel_group {devices net} {
    variable supply
    variable ground
    set nets [list $net]
    set group {}
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set current [lindex $nets $i]
        foreach device $devices {
            lassign $device name kind drain gate source
            if {$drain ne $current && $source ne $current} {
                continue
            }
            if {[lsearch -exact $group $device] < 0} {
                lappend group $device
            }
            foreach end [list $drain $source] {
                if {$end ne $supply && $end ne $ground && [lsearch -exact $nets $end] < 0} {
                    lappend nets $end
                }
            }
        }
    }
    return [list $group $nets]
}

# Whether two nets join through the devices that are on.
proc rule::joined {devices levels from to} {
    set reached [list $from]
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            lassign $device name kind drain gate source
            set on [expr {$kind eq "n" ? [dict get $levels $gate] : ![dict get $levels $gate]}]
            if {!$on} {
                continue
            }
            set a [expr {[lsearch -exact $reached $drain] >= 0}]
            set b [expr {[lsearch -exact $reached $source] >= 0}]
            if {$a && !$b} {
                lappend reached $source
                set grown 1
            } elseif {$b && !$a} {
                lappend reached $drain
                set grown 1
            }
        }
    }
    return [expr {[lsearch -exact $reached $to] >= 0}]
}

# The static gate that drives net: its inputs and its truth table, one
# output level for each input combination in counting order, or an empty
# list where the net is no static gate.
proc rule::gate {devices net} {
    variable supply
    variable ground
    variable most_inputs
    variable most_devices
    lassign [channel_group $devices $net] group nets
    if {![llength $group] || [llength $group] > $most_devices} {
        return {}
    }
    # Gates tied to a rail are constants, not inputs.
    set inputs {}
    foreach input [lsort -unique [lmap device $group {lindex $device 3}]] {
        if {$input eq $supply || $input eq $ground} {
            continue
        }
        if {[lsearch -exact $nets $input] >= 0} {
            return {}
        }
        lappend inputs $input
    }
    if {[llength $inputs] > $most_inputs} {
        return {}
    }
    set table {}
    for {set value 0} {$value < (1 << [llength $inputs])} {incr value} {
        set levels [dict create $supply 1 $ground 0]
        set bit [llength $inputs]
        foreach input $inputs {
            incr bit -1
            dict set levels $input [expr {($value >> $bit) & 1}]
        }
        set up [joined $group $levels $net $supply]
        set down [joined $group $levels $net $ground]
        if {$up == $down} {
            return {}
        }
        lappend table $up
    }
    return [list $inputs $table]
}

# Where net comes from the NOR of the output rails: the inverters passed on
# the way back, and why the walk stopped short, or nothing when it found the NOR.
proc rule::origin {devices outputs net} {
    variable most_inverters
    set start $net
    set inverters 0
    while 1 {
        set found [gate $devices $net]
        if {![llength $found]} {
            set where [expr {$inverters ? ", $inverters inverters back from $start" : ""}]
            return [list $inverters "$net is driven by no static gate$where"]
        }
        lassign $found inputs table
        if {$inputs eq $outputs && $table eq {1 0 0 0}} {
            return [list $inverters ""]
        }
        if {[llength $inputs] == 1 && $table eq {1 0} && $inverters < $most_inverters} {
            set net [lindex $inputs 0]
            incr inverters
            continue
        }
        return [list $inverters "$net is [describe $inputs $table] after $inverters inverters, not the NOR of [join $outputs { and }]"]
    }
}

# Every chain of pfets from VPWR to one of the stop nets, through inner nets
# that are neither a supply nor a stop. Each path is its end net, its devices
# as {name gate} from VPWR on, and its inner nets. Returns {paths complete},
# complete being 0 where the walk passed most_paths.
proc rule::pfet_paths {devices stops} {
    variable supply
    variable ground
    variable most_paths
    set pfets {}
    foreach device $devices {
        lassign $device name kind drain gate source
        if {$kind eq "p" && $drain ne $source} {
            lappend pfets [list $name $gate $drain $source]
        }
    }
    set walks [list [list $supply {} {}]]
    set paths {}
    for {set i 0} {$i < [llength $walks]} {incr i} {
        lassign [lindex $walks $i] net passed inner
        foreach pfet $pfets {
            lassign $pfet name gate drain source
            if {$drain eq $net} {
                set next $source
            } elseif {$source eq $net} {
                set next $drain
            } else {
                continue
            }
            if {$next eq $supply || $next eq $ground || $next in $inner} {
                continue
            }
            if {[llength $walks] + [llength $paths] > $most_paths} {
                return [list $paths 0]
            }
            set path [concat $passed [list [list $name $gate]]]
            if {$next in $stops} {
                lappend paths [list $next $path $inner]
            } else {
                lappend walks [list $next $path [concat $inner [list $next]]]
            }
        }
    }
    return [list $paths 1]
}

# Returns {verdict reason}.
proc rule::check {cell design} {
    variable supply
    variable ground
    variable most_paths
    set info [bench::get $cell]
    set devices [dict get $design devices]
    set nets [dict get $design nets]
    set outputs [lsort [dict get $info outputs]]
    set nodes [concat [dict values [dict get $info nodes]] [dict get $info internal]]
    foreach net [concat $supply $ground rstb $outputs $nodes] {
        if {[lsearch -exact $nets $net] < 0} {
            error "rule: the netlist of $cell has no net $net"
        }
    }

    # rstb back to the NOR of the output rails
    lassign [origin $devices $outputs rstb] inverters problem
    if {$problem ne ""} {
        return [list 0 $problem]
    }
    if {$inverters % 2} {
        return [list 0 "rstb is the NOR of [join $outputs { and }] inverted"]
    }

    # Each node's own rails, and for a stack node the inputs that may refill
    # it, as the bench entry gives them. A node of the merged xor pull-down
    # feeds both rails.
    set rails [dict create]
    set refills [dict create]
    foreach {rail node} [dict get $info nodes] {
        dict set rails $node [list $rail]
        dict set refills $node {}
    }
    dict for {node entry} [dict get $info stack_nodes] {
        lassign $entry node_rails node_inputs
        foreach name [concat $node_rails $node_inputs] {
            if {$name ni [concat [dict get $info outputs] [dict get $info inputs]]} {
                error "rule: the stack node $node of $cell names $name, which is no pin of the cell"
            }
        }
        dict set rails $node $node_rails
        dict set refills $node $node_inputs
    }

    lassign [pfet_paths $devices $nodes] paths complete
    if {!$complete} {
        return [list 0 "the pfets from VPWR branch into more than $most_paths paths, more than the rule walks"]
    }

    # Judge each pfet path by the gates on it. Devices gated by VGND are
    # always on, and the rest must make one class. A precharge is gated by the
    # NOR of the rails through at most one buffer, as rstb is, a keeper by the
    # node's own rail, and a refill of a stack node by inputs of that stack. A
    # device gated by VPWR turns its path off. Any other gate fails the rule,
    # and so does a path of two classes or of VGND alone.
    set resets [dict create]
    foreach node $nodes {
        set own [dict get $rails $node]
        set inputs [dict get $refills $node]
        set allowed "[join [concat rstb $own $inputs $ground] {, }] or $supply"
        set precharges 0
        foreach path $paths {
            lassign $path end passed inner
            if {$end ne $node} {
                continue
            }
            set classes {}
            set off 0
            foreach pair $passed {
                lassign $pair name gate
                if {$gate eq $supply} {
                    set off 1
                    continue
                }
                if {$gate eq $ground} {
                    continue
                }
                if {$gate in $own} {
                    lappend classes [list keeper $name $gate]
                    continue
                }
                if {$gate in $inputs} {
                    lappend classes [list refill $name $gate]
                    continue
                }
                if {![dict exists $resets $gate]} {
                    lassign [origin $devices $outputs $gate] count problem
                    dict set resets $gate [expr {$problem eq "" && $count % 2 == 0}]
                }
                if {[dict get $resets $gate]} {
                    lappend classes [list precharge $name $gate]
                    continue
                }
                if {[llength $passed] == 1} {
                    return [list 0 "$name precharges $node from $gate, not from rstb"]
                }
                return [list 0 "$name on the path from VPWR to $node through [join $inner { and }] is gated by $gate, not by $allowed"]
            }
            if {$off} {
                continue
            }
            set names [lmap pair $passed {lindex $pair 0}]
            if {![llength $classes]} {
                if {[llength $passed] == 1} {
                    return [list 0 "[lindex $names 0] precharges $node from $ground, not from rstb"]
                }
                return [list 0 "[join $names { and }] hold $node at VPWR all the time, all gated by $ground"]
            }
            set kinds [lsort -unique [lmap class $classes {lindex $class 0}]]
            if {[llength $kinds] > 1} {
                lassign [lindex $classes 0] kind first first_gate
                set other [lsearch -inline -not -exact -index 0 $classes $kind]
                lassign $other -> second second_gate
                return [list 0 "the path from VPWR to $node through [join $inner { and }] mixes $first gated by $first_gate with $second gated by $second_gate"]
            }
            if {$kinds eq "precharge"} {
                incr precharges
            }
        }
        if {!$precharges} {
            return [list 0 "$node has no precharge gated by rstb"]
        }
    }
    return [list 1 "rstb is the NOR of [join $outputs { and }] through $inverters inverters and gates the precharge of [join $nodes {, }]"]
}

proc rule::describe {inputs table} {
    return "a gate of [join $inputs {, }] with truth table [join $table {}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/reset_rule.tcl CELL \[NETLIST\]"
        exit 2
    }
    set cell [lindex $argv 0]
    if {[llength $argv] == 2} {
        set path [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_NETLIST)]} {
        set path $env(SIGNOFF_NETLIST)
    } else {
        puts stderr "reset_rule: give a netlist or set SIGNOFF_NETLIST"
        exit 2
    }
    if {[catch {rule::check $cell [netlist::read $path $cell]} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result verdict reason
    puts "reset_rule: $reason"
    puts "reset_rule = $verdict"
}
