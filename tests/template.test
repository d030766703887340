# Row template against the sky130hs platform files.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
source [file join $root tech template_check.tcl]

if {[info exists env(FLOW_HOME)]} {
    set platform [file join $env(FLOW_HOME) platforms sky130hs]
} else {
    set platform {$FLOW_HOME/platforms/sky130hs}
}
set tlef [file join $platform lef sky130_fd_sc_hs.tlef]
set lef [file join $platform lef sky130_fd_sc_hs_merged.lef]
set gds [file join $platform gds sky130_fd_sc_hs.gds]
set missing_platform /nonexistent/nokit/platforms/nokit

set template_file [file join $root tech template.tcl]
set values [template_check::read_template $template_file]

proc wrong {case} {
    return [template_check::read_template $::template_file [file join $::cases $case.tcl]]
}

set tap sky130_fd_sc_hs__tapvpwrvgnd_1
set fill sky130_fd_sc_hs__fill_1
set conb sky130_fd_sc_hs__conb_1
set and2 sky130_fd_sc_hs__and2_1

# Template file

test template-1.1 {template values read back in um} -body {
    list [dict get $values height] [dict get $values site_width] [dict get $values site_name] \
        [dict get $values gds_standardc]
} -result {3.33 0.48 unit 81/4}

test template-1.2 {template::get returns a value and refuses unknown names} -setup {
    interp create reader
    reader eval [list source $template_file]
} -body {
    list [reader eval {template::get met1_rail_width}] \
        [catch {reader eval {template::get rail}} message] $message
} -cleanup {
    interp delete reader
} -result {0.49 1 {no template value rail}}

test template-1.3 {a case file overrides one value only} -body {
    set changed {}
    dict for {name value} [wrong wrong_rail_width] {
        if {$value ne [dict get $values $name]} {
            lappend changed $name $value
        }
    }
    set changed
} -result {met1_rail_width 0.48}

test template-1.4 {implants meet on the n-well edge and hvtp follows psdm} -body {
    set edge [dict get $values nwell_bottom]
    list [expr {[dict get $values nsdm_top] == $edge}] \
        [expr {[dict get $values psdm_bottom] == $edge}] \
        [expr {[dict get $values hvtp_bottom] == [dict get $values psdm_bottom]}] \
        [expr {[dict get $values hvtp_top] == [dict get $values psdm_top]}]
} -result {1 1 1 1}

test template-1.5 {missing template file is an error naming it} -body {
    template_check::read_template $template_file [file join $cases absent.tcl]
} -returnCodes error -match glob -result "cannot read template file *cases/absent.tcl"

# Site from the technology LEF

test tlef-1.1 {site unit is 0.48 x 3.33 and li1 pitch matches the x tracks} -body {
    template_check::check_tlef $values $tlef
} -result {}

test tlef-1.2 {wrong site width is reported} -body {
    template_check::check_tlef [wrong wrong_site_width] $tlef
} -result [list "$tlef: site unit is 0.480 x 3.330, template 0.460 x 3.330"]

test tlef-1.3 {wrong x track pitch disagrees with the li1 pitch} -body {
    template_check::check_tlef [wrong wrong_track_pitch] $tlef
} -result [list "$tlef: li1 pitch is 0.480, template track pitch 0.460"]

test tlef-1.4 {missing technology LEF fails naming the file} -body {
    template_check::check_tlef $values [file join $missing_platform lef nokit.tlef]
} -returnCodes error -result "cannot read LEF file $missing_platform/lef/nokit.tlef"

# Cell sizes and rails from the merged LEF

foreach cell [list $tap $fill $conb $and2] {
    test lef-1.$cell "$cell size and rails agree" -body {
        template_check::check_lef_cell $values $lef $cell
    } -result {}
}

test lef-2.1 {met1 rail width 0.48 is reported} -body {
    join [template_check::check_lef_cell [wrong wrong_rail_width] $lef $and2] \n
} -result [join [list \
    "$and2: met1 VGND rail runs from y = -0.245 to 0.245, template 0.480 wide centred on y = 0.000" \
    "$and2: met1 VPWR rail runs from y = 3.085 to 3.575, template 0.480 wide centred on y = 3.330"] \n]

test lef-2.2 {li1 rail width 0.14 is reported} -body {
    llength [template_check::check_lef_cell [wrong wrong_li1_rail_width] $lef $conb]
} -result 2

test lef-2.3 {site width 0.46 leaves cells off the site grid} -body {
    template_check::check_lef_cell [wrong wrong_site_width] $lef $conb
} -result [list "$conb: LEF width 1.440 is not a whole number of 0.460 sites"]

test lef-3.1 {every signal pin covers an li1 track crossing} -body {
    concat [template_check::check_lef_pins $values $lef $and2] \
        [template_check::check_lef_pins $values $lef $conb]
} -result {}

test lef-3.2 {tracks on the site edges miss pin B of and2_1} -body {
    template_check::check_lef_pins [wrong wrong_track_phase] $lef $and2
} -result [list "$and2: pin B covers no li1 track crossing"]

test lef-4.1 {missing merged LEF fails naming the file} -body {
    template_check::check_lef_cell $values [file join $missing_platform lef nokit_merged.lef] $and2
} -returnCodes error -result "cannot read LEF file $missing_platform/lef/nokit_merged.lef"

test lef-4.2 {cell missing from the LEF fails naming the file} -body {
    template_check::check_lef_pins $values $lef sky130_fd_sc_hs__absent_1
} -returnCodes error -result "LEF file $lef has no MACRO sky130_fd_sc_hs__absent_1"

# Rails, well and implants from the GDS

# The tap cell swaps the implants around its taps, and conb_1 has no PMOS,
# so neither shows the implant edge that every other cell abuts to.
set features [dict create \
    $tap {met1_rail li1_rail nwell} \
    $fill {met1_rail li1_rail nwell} \
    $conb {met1_rail li1_rail nwell nsdm} \
    $and2 {met1_rail li1_rail nwell nsdm psdm}]

dict for {cell cell_features} $features {
    test gds-1.$cell "$cell GDS agrees on $cell_features" -body {
        template_check::check_gds_cell $values $gds $cell $cell_features
    } -result {}
}

test gds-1.2 {fill_1 puts its implant edge 5 nm low, at 1.655} -body {
    template_check::check_gds_cell $values $gds $fill {nsdm psdm}
} -result [list \
    "$fill: nsdm y runs from -0.190 to 1.655, template -0.190 to 1.660" \
    "$fill: psdm y runs from 1.655 to 3.520, template 1.660 to 3.520"]

test gds-2.1 {met1 rail width 0.48 is reported} -body {
    join [template_check::check_gds_cell [wrong wrong_rail_width] $gds $and2 met1_rail] \n
} -result [join [list \
    "$and2: met1 VGND rail runs from y = -0.245 to 0.245, template 0.480 wide centred on y = 0.000" \
    "$and2: met1 VPWR rail runs from y = 3.085 to 3.575, template 0.480 wide centred on y = 3.330"] \n]

test gds-2.2 {n-well bottom 1.70 is reported} -body {
    template_check::check_gds_cell [wrong wrong_nwell_bottom] $gds $fill nwell
} -result [list "$fill: nwell y runs from 1.660 to 3.520, template 1.700 to 3.520"]

test gds-2.3 {n-well overhang 0.18 is reported} -body {
    template_check::check_gds_cell [wrong wrong_nwell_overhang] $gds $and2 nwell
} -result [list "$and2: nwell x runs from -0.190 to 2.590, template -0.180 to 2.580"]

test gds-2.4 {nsdm top 1.70 is reported} -body {
    template_check::check_gds_cell [wrong wrong_nsdm_top] $gds $conb nsdm
} -result [list "$conb: nsdm y runs from -0.190 to 1.660, template -0.190 to 1.700"]

test gds-2.5 {psdm bottom 1.70 is reported} -body {
    template_check::check_gds_cell [wrong wrong_psdm_bottom] $gds $and2 psdm
} -result [list "$and2: psdm y runs from 1.660 to 3.520, template 1.700 to 3.520"]

test gds-2.6 {li1 rail width 0.14 is reported} -body {
    join [template_check::check_gds_cell [wrong wrong_li1_rail_width] $gds $tap li1_rail] \n
} -match glob -result "$tap: li1 VGND rail runs from y = -0.085 to 0.085, template 0.140 wide*\n$tap: li1 VPWR rail*"

test gds-2.7 {wrong n-well layer finds no n-well} -body {
    template_check::check_gds_cell [wrong wrong_nwell_layer] $gds $and2 nwell
} -result [list "$and2: no nwell on 64/21"]

test gds-2.8 {site width 0.46 leaves cells off the site grid} -body {
    template_check::check_gds_cell [wrong wrong_site_width] $gds $and2 {}
} -result [list "$and2: width 2.400 is not a whole number of 0.460 sites"]

# Pin labels on li1 tracks

test labels-1.1 {and2_1 and conb_1 li1 labels sit on pin tracks} -body {
    concat [template_check::check_gds_labels $values $gds $and2] \
        [template_check::check_gds_labels $values $gds $conb]
} -result {}

test labels-1.2 {track offset 0.25 puts every label off track} -body {
    template_check::check_gds_labels [wrong wrong_track_offset] $gds $and2
} -match glob -result [list \
    "$and2: label A at (0.240, 0.555) is off the li1 tracks" * \
    "$and2: label X at (2.160, 2.775) is off the li1 tracks"]

test labels-1.3 {track offset 0.25 reports all six labels of and2_1} -body {
    llength [template_check::check_gds_labels [wrong wrong_track_offset] $gds $and2]
} -result 6

test labels-1.4 {wrong li1 label layer finds no labels} -body {
    template_check::check_gds_labels [wrong wrong_li1_label_layer] $gds $conb
} -result [list "$conb: no li1 pin labels on 67/20"]

# Layer numbers

# The hs cells draw no hvtp and keep their outline on 236/0, so those two
# template layers have nothing to compare with here.
test layers-1.1 {template layers carry shapes in the hs cells} -body {
    template_check::check_gds_layers $values $gds [list $tap $fill $conb $and2] {
        nwell diff tap poly licon li1 li1_label li1_pin mcon met1 met1_label met1_pin
        nsdm psdm npc standardc pwell_label nwell_label
    }
} -result {}

test layers-1.2 {a layer number the hs cells never use is reported} -body {
    template_check::check_gds_layers [wrong wrong_nwell_layer] $gds [list $fill $and2] {nwell}
} -result [list "nothing on nwell layer 64/21 in $fill $and2"]

# Missing GDS and cells

test missing-1.1 {missing GDS fails naming the file} -body {
    template_check::check_gds_cell $values [file join $missing_platform gds nokit.gds] $and2 nwell
} -returnCodes error -result "cannot read GDS file $missing_platform/gds/nokit.gds"

test missing-1.2 {missing GDS fails the label check too} -body {
    template_check::check_gds_labels $values [file join $missing_platform gds nokit.gds] $and2
} -returnCodes error -result "cannot read GDS file $missing_platform/gds/nokit.gds"

test missing-1.3 {cell missing from the GDS fails naming the file} -body {
    template_check::check_gds_cell $values $gds sky130_fd_sc_hs__absent_1 nwell
} -returnCodes error -match glob -result "*GDS file $gds has no cell sky130_fd_sc_hs__absent_1*"

test missing-1.4 {unreadable GDS is caught by the helper as well} -body {
    template_check::check_gds_labels $values [file join $cases broken_stream.txt] $and2
} -returnCodes error -match glob -result "reading GDS file $cases/broken_stream.txt failed:*"

# Our cells, in the GDS that Magic writes from the .mag

source [file join $tests_dir lib magic.tcl]
set run [file join $root build tests template]
file delete -force $run
set written [dict create]
foreach cell {srdr_and2_1 srdr_xor2_1 srdr_ao21_1 srdr_stretch_1} {
    set gds [file join $run $cell $cell.gds]
    dict set written $cell [list [catch {magic_script gds.tcl [file join $run $cell] [list CELL $cell GDS $gds]}] [file exists $gds]]
}
set ours srdr_and2_1
set our_gds [file join $run $ours $ours.gds]

# Our cells carry full-width implant bands, which the hs cells notch.
proc our_mismatches {values {cell ""}} {
    if {$cell eq ""} {
        set cell $::ours
        set gds $::our_gds
    } else {
        set gds [file join $::run $cell $cell.gds]
    }
    concat [template_check::check_gds_cell $values $gds $cell {met1_rail li1_rail nwell bands}] \
        [template_check::check_gds_labels $values $gds $cell]
}

set index 0
foreach cell {srdr_and2_1 srdr_xor2_1 srdr_ao21_1 srdr_stretch_1} {
    incr index
    test magic-1.$index.1 "Magic writes $cell's GDS from its .mag" -body {
        dict get $written $cell
    } -result {0 1}

    test magic-1.$index.2 "$cell's rails, well, bands and pin labels follow the template" -body {
        our_mismatches $values $cell
    } -result {}

    test magic-1.$index.3 "$cell's LEF has the template's size, rails and pin tracks" -body {
        set lef [file join $root views lef $cell.lef]
        concat [template_check::check_lef_cell $values $lef $cell] \
            [template_check::check_lef_pins $values $lef $cell]
    } -result {}
}

set expected [dict create \
    wrong_nsdm_top [list "$ours: nsdm y runs from -0.190 to 1.660, template -0.190 to 1.700"] \
    wrong_psdm_bottom [list "$ours: psdm y runs from 1.660 to 3.520, template 1.700 to 3.520"] \
    wrong_nwell_bottom [list "$ours: nwell y runs from 1.660 to 3.520, template 1.700 to 3.520"] \
    wrong_nwell_overhang [list "$ours: nwell x runs from -0.190 to 8.350, template -0.180 to 8.340"] \
    wrong_nwell_layer [list "$ours: no nwell on 64/21"] \
    wrong_rail_width [list \
        "$ours: met1 VGND rail runs from y = -0.245 to 0.245, template 0.480 wide centred on y = 0.000" \
        "$ours: met1 VPWR rail runs from y = 3.085 to 3.575, template 0.480 wide centred on y = 3.330"] \
    wrong_li1_rail_width [list \
        "$ours: li1 VGND rail runs from y = -0.085 to 0.085, template 0.140 wide centred on y = 0.000" \
        "$ours: li1 VPWR rail runs from y = 3.245 to 3.415, template 0.140 wide centred on y = 3.330"] \
    wrong_site_width [list "$ours: width 8.160 is not a whole number of 0.460 sites"] \
    wrong_li1_label_layer [list "$ours: no li1 pin labels on 67/20"]]
set off_track {}
foreach {pin x y} {A 2.160 1.295 A_N 6.960 0.925 B 3.600 1.665 B_N 6.000 0.925 X 0.720 1.295 X_N 6.960 2.035} {
    lappend off_track "$ours: label $pin at ($x, $y) is off the li1 tracks"
}
foreach case {wrong_track_offset wrong_track_phase wrong_track_pitch} {
    dict set expected $case $off_track
}

set index 0
foreach case [lsort [glob -tails -directory $cases wrong_*.tcl]] {
    set case [file rootname $case]
    test magic-2.[incr index] "$case is reported on srdr_and2_1" -body {
        our_mismatches [wrong $case]
    } -result [dict get $expected $case]
}

test magic-2.0 {every wrong-template case has an expected report on srdr_and2_1} -body {
    expr {$index == [dict size $expected]}
} -result 1

foreach {number case} {1 short_mask_hints 2 long_mask_hints} {
    set gds_path [file join $run $case $case.gds]
    set written_$number [catch {magic_script gds.tcl [file join $run $case] \
        [list CELL $case GDS $gds_path MAG [file join $cases $case.mag]]} output]
}

test magic-3.1 {mask hints one grid step short of the cell's right edge and of the n-well top are reported} -body {
    list $written_1 [template_check::check_gds_cell $values [file join $run short_mask_hints short_mask_hints.gds] \
        short_mask_hints bands]
} -result [list 0 [list \
    "short_mask_hints: no full-width nsdm on 93/44 through y = 0.000" \
    "short_mask_hints: hvtp y runs from 1.660 to 3.515, template 1.660 to 3.520"]]

test magic-3.2 {a psdm mask hint one grid step past the cell's right edge is reported} -body {
    list $written_2 [template_check::check_gds_cell $values [file join $run long_mask_hints long_mask_hints.gds] \
        long_mask_hints bands]
} -result [list 0 [list "long_mask_hints: psdm x runs from 0.000 to 0.965, template 0.000 to 0.960"]]

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0} {
    exit [expr {$failed != 0}]
}
