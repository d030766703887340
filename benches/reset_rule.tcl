# The SRDR reset rule on a cell's extracted netlist: rstb is the NOR of the
# two output rails, directly or through one non-inverting buffer, and every
# precharge of a dynamic or stack node is gated by rstb. Each gate on the way
# is solved at switch level from the transistors that drive its net.
#
#   tclsh benches/reset_rule.tcl CELL [NETLIST]
#
# NETLIST defaults to $SIGNOFF_NETLIST. The rule prints reset_rule = 1 or 0
# and a line on what it found. A netlist it cannot read is an error.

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

# Returns {verdict reason}.
proc rule::check {cell design} {
    variable supply
    variable ground
    variable most_inverters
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
    set net rstb
    set inverters 0
    while 1 {
        set found [gate $devices $net]
        if {![llength $found]} {
            set where [expr {$inverters ? ", $inverters inverters back from rstb" : ""}]
            return [list 0 "$net is driven by no static gate$where"]
        }
        lassign $found inputs table
        if {$inputs eq $outputs && $table eq {1 0 0 0}} {
            break
        }
        if {[llength $inputs] == 1 && $table eq {1 0} && $inverters < $most_inverters} {
            set net [lindex $inputs 0]
            incr inverters
            continue
        }
        return [list 0 "$net is [describe $inputs $table] after $inverters inverters, not the NOR of [join $outputs { and }]"]
    }
    if {$inverters % 2} {
        return [list 0 "rstb is the NOR of [join $outputs { and }] inverted"]
    }

    # Every pfet from VPWR to a dynamic or stack node is a keeper gated by an
    # output rail, a dummy gated by VPWR, or a precharge gated by rstb.
    foreach node $nodes {
        set precharges 0
        foreach device $devices {
            lassign $device name kind drain gate source
            if {$kind ne "p" || [lsort [list $drain $source]] ne [lsort [list $node $supply]]} {
                continue
            }
            if {$gate eq "rstb"} {
                incr precharges
            } elseif {$gate ne $supply && [lsearch -exact $outputs $gate] < 0} {
                return [list 0 "$name precharges $node from $gate, not from rstb"]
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
