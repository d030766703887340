# SKRIL row template, built to abut sky130hs cells. Lengths in um.

namespace eval template {}

# Site
set template::site_name unit
set template::site_width 0.48
set template::height 3.33

# Power rails
set template::ground_pin VGND
set template::power_pin VPWR
set template::vgnd_y 0
set template::vpwr_y 3.33
set template::met1_rail_width 0.49
set template::li1_rail_width 0.17

# Well
set template::nwell_bottom 1.66
set template::nwell_top 3.52
set template::nwell_overhang 0.19

# Implants
# nsdm, psdm and hvtp run the full cell width. The hs cells draw no hvtp at
# all (their NMOS carry lvtn 125/44 instead), so hvtp is ours alone.
set template::implant_overhang 0
set template::nsdm_bottom -0.19
set template::nsdm_top 1.66
set template::psdm_bottom 1.66
set template::psdm_top 3.52
set template::hvtp_bottom 1.66
set template::hvtp_top 3.52

# Pin tracks on li1
set template::track_x_offset 0.24
set template::track_x_pitch 0.48
set template::track_y_offset 0.185
set template::track_y_pitch 0.37

# GDS layers
# areaid.standardc covers the whole cell, 0,0 to width,height. The hs GDS
# draws its cell outline on 236/0, not on the prBoundary layer 235/4.
set template::gds_nwell 64/20
set template::gds_diff 65/20
set template::gds_tap 65/44
set template::gds_poly 66/20
set template::gds_licon 66/44
set template::gds_li1 67/20
set template::gds_li1_label 67/5
set template::gds_li1_pin 67/16
set template::gds_mcon 67/44
set template::gds_met1 68/20
set template::gds_met1_label 68/5
set template::gds_met1_pin 68/16
set template::gds_nsdm 93/44
set template::gds_psdm 94/20
set template::gds_hvtp 78/44
set template::gds_npc 95/20
set template::gds_standardc 81/4
set template::gds_pwell_label 64/59
set template::gds_nwell_label 64/5
set template::gds_boundary 235/4

proc template::get {name} {
    if {![info exists ::template::$name]} {
        error "no template value $name"
    }
    return [set ::template::$name]
}
