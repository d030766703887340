# Compare the row template with the sky130hs LEF and GDS files.

# The check_* procs return mismatch messages. An unreadable file or a missing
# cell raises an error instead, so it can never pass as an empty list.

namespace eval template_check {
    variable helper [file normalize [file join [file dirname [info script]] .. tests lib gds_layers.py]]

    # LEF coordinates are compared in nanometres.
    variable lef_unit 0.001
}

# Template values

proc template_check::read_template {args} {
    set interp [interp create]
    try {
        foreach path $args {
            if {![file readable $path]} {
                error "cannot read template file $path"
            }
            $interp eval [list source $path]
        }
        set values [dict create]
        foreach name [$interp eval {info vars ::template::*}] {
            dict set values [namespace tail $name] [$interp eval [list set $name]]
        }
    } finally {
        interp delete $interp
    }
    return $values
}

proc template_check::units {values name unit} {
    return [expr {round([dict get $values $name] / $unit)}]
}

proc template_check::um {units unit} {
    return [format %.3f [expr {$units * $unit}]]
}

proc template_check::read_file {path kind} {
    if {![file readable $path]} {
        error "cannot read $kind file $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Geometry

# Vertical extent of the full-width band through y = centre, joining
# rectangles that touch or overlap above and below it.
proc template_check::band {rects width centre} {
    set spans {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= 0 && $x2 >= $width} {
            lappend spans [list $y1 $y2]
        }
    }

    set bottom {}
    foreach span $spans {
        lassign $span y1 y2
        if {$y1 < $centre && $y2 > $centre} {
            set bottom $y1
            set top $y2
            break
        }
    }
    if {$bottom eq {}} {
        return {}
    }

    set grown 1
    while {$grown} {
        set grown 0
        foreach span $spans {
            lassign $span y1 y2
            if {$y1 <= $top && $y2 >= $bottom && ($y1 < $bottom || $y2 > $top)} {
                set bottom [expr {min($bottom, $y1)}]
                set top [expr {max($top, $y2)}]
                set grown 1
            }
        }
    }
    return [list $bottom $top]
}

proc template_check::check_rail {where name rects width centre expected unit} {
    set span [band $rects $width $centre]
    if {$span eq {}} {
        return [list "$where: no full-width $name through y = [um $centre $unit]"]
    }
    lassign $span bottom top
    if {$top - $bottom == $expected && $top + $bottom == 2 * $centre} {
        return {}
    }
    return [list "$where: $name runs from y = [um $bottom $unit] to [um $top $unit],\
        template [um $expected $unit] wide centred on y = [um $centre $unit]"]
}

proc template_check::check_span {where name low high expected_low expected_high unit} {
    if {$low == $expected_low && $high == $expected_high} {
        return {}
    }
    return [list "$where: $name runs from [um $low $unit] to [um $high $unit],\
        template [um $expected_low $unit] to [um $expected_high $unit]"]
}

# First track at or above low, then whether it is still within high.
proc template_check::track_within {low high offset pitch} {
    set index [expr {int(ceil(double($low - $offset) / $pitch))}]
    return [expr {$offset + $index * $pitch <= $high}]
}

proc template_check::on_track {value offset pitch} {
    return [expr {($value - $offset) % $pitch == 0}]
}

# Technology LEF

proc template_check::check_tlef {values path} {
    variable lef_unit
    set text [read_file $path LEF]
    set site [dict get $values site_name]

    set block {}
    set size {}
    set li1_pitch {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            SITE -
            LAYER {
                set block [lrange $words 0 1]
            }
            END {
                set block {}
            }
            SIZE {
                if {$block eq [list SITE $site]} {
                    set size [list [lindex $words 1] [lindex $words 3]]
                }
            }
            PITCH {
                if {$block eq {LAYER li1}} {
                    set li1_pitch [lindex $words 1]
                }
            }
        }
    }

    if {$size eq {}} {
        return [list "$path: no SITE $site"]
    }
    set mismatches {}
    lassign $size width height
    set width [expr {round($width / $lef_unit)}]
    set height [expr {round($height / $lef_unit)}]
    set expected_width [units $values site_width $lef_unit]
    set expected_height [units $values height $lef_unit]
    if {$width != $expected_width || $height != $expected_height} {
        lappend mismatches "$path: site $site is [um $width $lef_unit] x [um $height $lef_unit],\
            template [um $expected_width $lef_unit] x [um $expected_height $lef_unit]"
    }

    if {$li1_pitch eq {}} {
        lappend mismatches "$path: no PITCH on layer li1"
    } else {
        set pitch [expr {round($li1_pitch / $lef_unit)}]
        set expected [units $values track_x_pitch $lef_unit]
        if {$pitch != $expected} {
            lappend mismatches "$path: li1 pitch is [um $pitch $lef_unit],\
                template track pitch [um $expected $lef_unit]"
        }
    }
    return $mismatches
}

# Cell LEF

# Returns a dict: size {width height}, site, uses {pin use}, and
# rects {pin {{layer x1 y1 x2 y2} ...}} with the obstructions under pin "".
proc template_check::read_macro {path cell} {
    variable lef_unit
    set text [read_file $path LEF]

    set inside 0
    set found 0
    set section {}
    set layer {}
    set macro [dict create size {} site {} uses {} rects {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {!$inside} {
            if {$keyword eq "MACRO" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
            }
            continue
        }

        switch -- $keyword {
            SIZE {
                dict set macro size [list \
                    [expr {round([lindex $words 1] / $lef_unit)}] \
                    [expr {round([lindex $words 3] / $lef_unit)}]]
            }
            SITE {
                dict set macro site [lindex $words 1]
            }
            PIN {
                set section [lindex $words 1]
            }
            OBS {
                set section {}
            }
            USE {
                dict set macro uses $section [lindex $words 1]
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                set rect [list $layer]
                foreach value [lrange $words 1 4] {
                    lappend rect [expr {round($value / $lef_unit)}]
                }
                set rects [expr {[dict exists $macro rects $section] ? [dict get $macro rects $section] : {}}]
                dict set macro rects $section [linsert $rects end $rect]
            }
            END {
                if {[lindex $words 1] eq $cell} {
                    break
                }
            }
        }
    }

    if {!$found} {
        error "LEF file $path has no MACRO $cell"
    }
    return $macro
}

proc template_check::macro_rects {macro layer {pins *}} {
    set result {}
    dict for {pin rects} [dict get $macro rects] {
        if {![string match $pins $pin]} {
            continue
        }
        foreach rect $rects {
            if {[lindex $rect 0] eq $layer} {
                lappend result [lrange $rect 1 end]
            }
        }
    }
    return $result
}

proc template_check::check_lef_cell {values path cell} {
    variable lef_unit
    set unit $lef_unit
    set macro [read_macro $path $cell]
    set mismatches {}

    # Size and site
    lassign [dict get $macro size] width height
    set site_width [units $values site_width $unit]
    set expected_height [units $values height $unit]
    if {$height != $expected_height} {
        lappend mismatches "$cell: LEF height is [um $height $unit], template [um $expected_height $unit]"
    }
    if {$width % $site_width != 0} {
        lappend mismatches "$cell: LEF width [um $width $unit] is not a whole number of\
            [um $site_width $unit] sites"
    }
    if {[dict get $macro site] ne [dict get $values site_name]} {
        lappend mismatches "$cell: LEF site is [dict get $macro site],\
            template [dict get $values site_name]"
    }

    # Power rails
    set rail_width [units $values met1_rail_width $unit]
    set li1_width [units $values li1_rail_width $unit]
    foreach {pin centre} [list ground_pin vgnd_y power_pin vpwr_y] {
        set name [dict get $values $pin]
        set y [units $values $centre $unit]
        lappend mismatches {*}[check_rail $cell "met1 $name rail" \
            [macro_rects $macro met1 $name] $width $y $rail_width $unit]
        lappend mismatches {*}[check_rail $cell "li1 $name rail" \
            [macro_rects $macro li1] $width $y $li1_width $unit]
    }
    return $mismatches
}

# Every signal pin must offer at least one li1 track crossing inside one of
# its rectangles. Pins are wide, so this catches a track grid that is off by
# about half a pitch; the GDS labels pin the exact offset.
proc template_check::check_lef_pins {values path cell} {
    variable lef_unit
    set unit $lef_unit
    set macro [read_macro $path $cell]
    set x_offset [units $values track_x_offset $unit]
    set x_pitch [units $values track_x_pitch $unit]
    set y_offset [units $values track_y_offset $unit]
    set y_pitch [units $values track_y_pitch $unit]

    set mismatches {}
    set signals 0
    dict for {pin use} [dict get $macro uses] {
        if {$use ne "SIGNAL"} {
            continue
        }
        incr signals
        set rects [macro_rects $macro li1 $pin]
        if {$rects eq {}} {
            lappend mismatches "$cell: pin $pin has no li1 rectangle"
            continue
        }
        set reached 0
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {[track_within $x1 $x2 $x_offset $x_pitch] && [track_within $y1 $y2 $y_offset $y_pitch]} {
                set reached 1
                break
            }
        }
        if {!$reached} {
            lappend mismatches "$cell: pin $pin covers no li1 track crossing"
        }
    }
    if {$signals == 0} {
        lappend mismatches "$cell: LEF has no signal pins"
    }
    return $mismatches
}

# GDS

proc template_check::python {} {
    if {[info exists ::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# Returns a dict: dbu, and {cell kind layer} keys for kind polygon, slab
# and text. Boxes are {x1 y1 x2 y2}, texts {string x y}, in database units.
proc template_check::read_gds {path cells} {
    variable helper
    if {![file readable $path]} {
        error "cannot read GDS file $path"
    }
    if {[catch {exec [python] $helper $path {*}$cells} output]} {
        error "reading GDS file $path failed: $output"
    }

    set data [dict create]
    set cell {}
    foreach line [split $output \n] {
        if {[regexp {^dbu (\S+)$} $line -> dbu]} {
            dict set data dbu $dbu
        } elseif {[regexp {^cell (\S+)$} $line -> cell]} {
            continue
        } elseif {[regexp {^(polygon|slab) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> kind layer x1 y1 x2 y2]} {
            dict lappend data [list $cell $kind $layer] [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^text (\S+) (-?\d+) (-?\d+) (.*)$} $line -> layer x y string]} {
            dict lappend data [list $cell text $layer] [list $string $x $y]
        }
    }
    if {![dict exists $data dbu]} {
        error "reading GDS file $path gave no output"
    }
    return $data
}

proc template_check::shapes {data cell kind layer} {
    set key [list $cell $kind $layer]
    if {[dict exists $data $key]} {
        return [dict get $data $key]
    }
    return {}
}

proc template_check::bounds {boxes} {
    lassign [lindex $boxes 0] left bottom right top
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# The merged polygon on layer that straddles y, as {x1 y1 x2 y2}.
proc template_check::polygon_through {data cell layer y} {
    foreach box [shapes $data $cell polygon $layer] {
        lassign $box x1 y1 x2 y2
        if {$y1 < $y && $y2 > $y} {
            return $box
        }
    }
    return {}
}

# features: any of met1_rail li1_rail nwell nsdm psdm bands. The standardc
# marker is always checked, since it gives the cell width. bands holds our
# own cells to the template's full-width nsdm, psdm and hvtp.
proc template_check::check_gds_cell {values path cell features} {
    set data [read_gds $path [list $cell]]
    set unit [dict get $data dbu]
    set height [units $values height $unit]
    set site_width [units $values site_width $unit]
    set vgnd_y [units $values vgnd_y $unit]
    set vpwr_y [units $values vpwr_y $unit]

    # Cell marker
    set layer [dict get $values gds_standardc]
    set markers [shapes $data $cell polygon $layer]
    if {[llength $markers] != 1} {
        return [list "$cell: expected one areaid.standardc box on $layer, found [llength $markers]"]
    }
    lassign [lindex $markers 0] x1 y1 width y2
    set mismatches {}
    if {$x1 != 0 || $y1 != 0 || $y2 != $height} {
        lappend mismatches "$cell: areaid.standardc spans ([um $x1 $unit], [um $y1 $unit])\
            to ([um $width $unit], [um $y2 $unit]), template height [um $height $unit] from the origin"
    }
    if {$width % $site_width != 0} {
        lappend mismatches "$cell: width [um $width $unit] is not a whole number of\
            [um $site_width $unit] sites"
    }

    foreach feature $features {
        switch -- $feature {
            met1_rail {
                set layer [dict get $values gds_met1]
                set label_layer [dict get $values gds_met1_label]
                set rail_width [units $values met1_rail_width $unit]
                set slabs [shapes $data $cell slab $layer]
                set labels [shapes $data $cell text $label_layer]
                foreach {pin centre} [list [dict get $values ground_pin] $vgnd_y [dict get $values power_pin] $vpwr_y] {
                    set found [check_rail $cell "met1 $pin rail" $slabs $width $centre $rail_width $unit]
                    lappend mismatches {*}$found
                    if {$found ne {}} {
                        continue
                    }

                    # The rail label must sit on the rail.
                    lassign [band $slabs $width $centre] bottom top
                    set labelled 0
                    foreach label $labels {
                        lassign $label string x y
                        if {$string eq $pin && $x >= 0 && $x <= $width && $y >= $bottom && $y <= $top} {
                            set labelled 1
                        }
                    }
                    if {!$labelled} {
                        lappend mismatches "$cell: no $pin label on $label_layer over the met1 $pin rail"
                    }
                }
            }
            li1_rail {
                set slabs [shapes $data $cell slab [dict get $values gds_li1]]
                set rail_width [units $values li1_rail_width $unit]
                foreach {pin centre} [list [dict get $values ground_pin] $vgnd_y [dict get $values power_pin] $vpwr_y] {
                    lappend mismatches {*}[check_rail $cell "li1 $pin rail" $slabs $width $centre $rail_width $unit]
                }
            }
            nwell {
                set layer [dict get $values gds_nwell]
                set boxes [shapes $data $cell polygon $layer]
                if {$boxes eq {}} {
                    lappend mismatches "$cell: no nwell on $layer"
                    continue
                }
                lassign [bounds $boxes] x1 y1 x2 y2
                set overhang [units $values nwell_overhang $unit]
                lappend mismatches {*}[check_span $cell "nwell y" $y1 $y2 \
                    [units $values nwell_bottom $unit] [units $values nwell_top $unit] $unit]
                lappend mismatches {*}[check_span $cell "nwell x" $x1 $x2 \
                    [expr {-$overhang}] [expr {$width + $overhang}] $unit]
            }
            nsdm -
            psdm {
                # Only the y edges: hs cells notch their implants in places.
                set layer [dict get $values gds_$feature]
                set centre [expr {$feature eq "nsdm" ? $vgnd_y : $vpwr_y}]
                set box [polygon_through $data $cell $layer $centre]
                if {$box eq {}} {
                    lappend mismatches "$cell: no $feature on $layer through y = [um $centre $unit]"
                    continue
                }
                lassign $box x1 y1 x2 y2
                lappend mismatches {*}[check_span $cell "$feature y" $y1 $y2 \
                    [units $values ${feature}_bottom $unit] [units $values ${feature}_top $unit] $unit]
            }
            bands {
                set overhang [units $values implant_overhang $unit]
                foreach implant {nsdm psdm hvtp} {
                    set layer [dict get $values gds_$implant]
                    set centre [expr {$implant eq "nsdm" ? $vgnd_y : $vpwr_y}]
                    set span [band [shapes $data $cell slab $layer] $width $centre]
                    if {$span eq {}} {
                        lappend mismatches "$cell: no full-width $implant on $layer through y = [um $centre $unit]"
                        continue
                    }
                    lassign $span y1 y2
                    lappend mismatches {*}[check_span $cell "$implant y" $y1 $y2 \
                        [units $values ${implant}_bottom $unit] [units $values ${implant}_top $unit] $unit]
                    lassign [polygon_through $data $cell $layer $centre] x1 - x2
                    lappend mismatches {*}[check_span $cell "$implant x" $x1 $x2 \
                        [expr {-$overhang}] [expr {$width + $overhang}] $unit]
                }
            }
            default {
                error "unknown feature $feature"
            }
        }
    }
    return $mismatches
}

proc template_check::check_gds_labels {values path cell} {
    set data [read_gds $path [list $cell]]
    set unit [dict get $data dbu]
    set layer [dict get $values gds_li1_label]
    set x_offset [units $values track_x_offset $unit]
    set x_pitch [units $values track_x_pitch $unit]
    set y_offset [units $values track_y_offset $unit]
    set y_pitch [units $values track_y_pitch $unit]

    set labels [shapes $data $cell text $layer]
    if {$labels eq {}} {
        return [list "$cell: no li1 pin labels on $layer"]
    }
    set mismatches {}
    foreach label $labels {
        lassign $label string x y
        if {![on_track $x $x_offset $x_pitch] || ![on_track $y $y_offset $y_pitch]} {
            lappend mismatches "$cell: label $string at ([um $x $unit], [um $y $unit]) is off the li1 tracks"
        }
    }
    return $mismatches
}

# Each named layer (gds_NAME in the template) must carry a shape or a
# label in at least one of the cells.
proc template_check::check_gds_layers {values path cells names} {
    set data [read_gds $path $cells]
    set mismatches {}
    foreach name $names {
        set layer [dict get $values gds_$name]
        set used 0
        foreach cell $cells {
            foreach kind {polygon text} {
                if {[shapes $data $cell $kind $layer] ne {}} {
                    set used 1
                }
            }
        }
        if {!$used} {
            lappend mismatches "nothing on $name layer $layer in $cells"
        }
    }
    return $mismatches
}
